* Reference pins through the stated source
.subckt refpin pin volts=1

* source at its limits: 10 ohm, decoupled by 10 nF at the package pin. The
* product, 0.1 us, sets how fast a pin recovers when VDDA returns after the
* macro's junctions have pulled it down (doc/failures/reference-recovery.rst)
vsource source 0 {volts}
rsource source package 10
cdecouple package 0 10n

* bond wire
rbond package wire 0.2
lbond wire pin 2n

* With the pin's 0.2 pF the wire rings near 8 GHz, which ngspice follows in
* picosecond steps after every clock edge. 30 ohm across it, a third of the
* wire's 100 ohm characteristic impedance there, damps that ringing and leaves
* the wire an inductance up to about 1 GHz.
rdamp wire pin 30
.ends refpin

xvrefp vrefp refpin volts=2.0
xvrefn vrefn refpin volts=1.0
xvcm vcm refpin volts=1.5
