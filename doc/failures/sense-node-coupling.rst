Sense node beside one output's wiring
=====================================

In the first drawn core, the SHA's DM loop bench at tt showed the OTA inputs
moving together by 37 mV for each volt of differential drive, and its DM loop
gain at 10 kHz fell from 67.7 dB (schematic) to 58 dB.

Cause: the sense node ``sx`` had 35.5 fF of wiring to ``senp`` and 5.1 fF to
``senn``. The reset switches sit on the ``senp`` side only, and their tracks
ran beside the ``sx`` track for about 140 um in two channels and up a spine
column. The sense capacitors then weighted the outputs about 135 to 105 fF,
so the CMFB read part of the differential output as common mode.

Fix: the reset switches sit in the row of the sense capacitors, one on either
side of them, raised to the channel they use, and the ``sx`` track runs in a
slot five track pitches wide, about 1.7 um from its neighbours, as does its
spine column. The coupling is now 8.3 fF to ``senp`` and 5.2 fF to ``senn``
(``signoff extract`` at commit e78fb64), the rest being the switches' own
drain wiring.
