Impact ionisation in the PMOS cascodes
======================================

At ff, with the outputs at 1.0 and 2.0 V, the OTA's gain fell to 59.9 dB on
the schematic (62.4 dB on the extracted core) at an input CM of 0.5 V, and to
65.4 dB when the bias was forced to its tt current. The cascodes and sinks
all kept 0.15 V or more of Vds margin, so headroom alone did not explain it.
With the CMFB held and a test current driven into the low output, 87 percent
of that current left through the PMOS cascode's drain into its n-well and
only 13 percent through the NMOS cascode.

Cause: the kit's model of ``pfet_g5v0d10v5`` gives a drain-to-body impact
ionisation current that grows steeply with Vsd and depends strongly on
length. The cascode of the low output sits at a Vsd of 1.8 to 2.0 V. At
150 uA the slope of that current was 0.3 uS at tt and 1.5 uS at ff for 1.5 um,
82 uS at ff for 2 um, and 6 nS at ff (27 nS at ff and -40 C) for 3 um. The
0.3 to 1.5 uS capped the output resistance below 1 to 3 Mohm. The NMOS
cascodes showed no such current at any length.

Fix: PMOS cascodes of 600 by 3 um, the same W/L as the former 300 by 1.5 um,
with their reference copy ``xmpsc`` and the cascode-bias diode ``xmpbc`` at
3 um too. Keep PMOS devices that see more than about 1.5 V of Vsd in the
signal path at 3 um or longer.
