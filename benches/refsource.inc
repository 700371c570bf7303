* Reference pins through the stated source
.subckt refpin pin volts=1

* source at its limits: 10 ohm, decoupled by 100 nF at the package pin
vsource source 0 {volts}
rsource source package 10
cdecouple package 0 100n

* bond wire
rbond package wire 0.2
lbond wire pin 2n

* The wire rings with the pin's few hundred fF near 8 GHz, and ngspice follows
* that ringing in picosecond steps after every clock edge. 100 ohm across the
* wire damps it and leaves it almost unchanged below 1 GHz.
rdamp wire pin 100
.ends refpin

xvrefp vrefp refpin volts=2.0
xvrefn vrefn refpin volts=1.0
xvcm vcm refpin volts=1.5
