CM feed-forward miss at the ends of the input CM range
======================================================

In the SHA's hold of the input, the OTA's input CM sits anywhere from 0.5 to
2.5 V. At ff and an ADC input CM of 2.5 V the output CM was 256 mV high at the
start of the input hold and 108 mV at its end. A DC sweep of the landed OTA
(a first version of ``benches/ota_cm_dc.sp``, on the OTA of commit e385ff1,
with the sense divider taken as 0.87) put the hold-phase error that the
feed-forward leaves at 47 mV at ss, 76 mV at tt and 127 mV at ff.

Cause: three things added up. The sinks had to carry from I_T/2 to 3 I_T/2,
so every percent of feed-forward error was 3 to 8 uA. The CMFB pair's sources
sat 0.35 V above VSS, so at ff the tail mirrors (vdsat 0.45 V) fell into
triode with the largest tail. The high-CM detector current passed three
mirrors and the fixed share copied the folding sources at half their drain
voltage, so the ratios drifted by 2 to 5 percent with the input CM. The
30 kohm degeneration that gave the reset-phase CM loop its margin also set
the CM transconductance in hold, about 0.4 mS.

Fix: the folding sources are now half fixed and half steered by a copy of the
tail switch's current, so the cascode branch carries I_T/2 at every input CM
and the sinks swing over half the old range. Each detector current reaches
the CMFB tail through one mirror (the low-CM pair's through an NMOS mirror
that adds, the high-CM pair's through a PMOS mirror that subtracts). The
degeneration is shorted in hold down to a third (15 of 45 kohm), because the
hold-phase CM load is about three times the reset load. The sink reference
diode sits behind a wide cascode, so its drain follows the sinks' drain at
every sink current. The error fell to 7.2, 12.1 and 16.4 mV at ss, tt and ff
(``doc/ota_cm_dc.rst``, limit 24 mV), and ``sha_cm`` now reads 24.3 mV at
worst, at ff.
