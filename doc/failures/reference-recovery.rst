Reference pins slow to recover after VDDA returns
=================================================

With the reference pins driven through ``benches/refsource.inc`` (10 ohm,
100 nF at the package pin, then the bond wire), ``wake`` at tt gave one wrong
code in its second case: 337 for an input in the middle of code 333, the first
code after VDDA returns (commit fa28808; 339 at commit 2199f20 with the drawn
levels). The same bench with the ideal sources through 50 ohm of commit
bb88f1a gave no wrong code.

Cause: while VDDA is at zero, the pins stay driven and current flows from them
into the unpowered macro, whose switch gates and n-wells are then at zero (the
path was not traced device by device). A copy of the ``wake`` deck of
fa28808 that saved the pins read VREFP down to 1.74 V and VCM to 1.26 V at the
end of the 1.9 us without VDDA, about 25 mA from each source through its
10 ohm. After VDDA returns at 6.8 us the pins recover through 10 ohm into
100 nF, a time constant of 1 us, and at the first sample (8.15 us) VREFP was
still 56 mV and VCM 50 mV low.

Fix: the reference pins' requirement is a source of at most 10 ohm with its
decoupling at the package pin, the product of the two at most 0.1 us, and the
benches use 10 nF. The switched charge of a period (0.29 pC on VREFP and
2.7 pC on VCM at most, ``benches/ref_charge.py`` on ``adc_dc`` at tt) moves a
10 nF pin by at most 0.27 mV.
