Junction areas of merged fingers
================================

Simulated with Magic's own merge of parallel fingers (``ext2spice merge
aggressive``), the MDAC took 79 ns to settle at ss, against 37 ns for the same
layout extracted finger by finger.

Cause: for some merged devices Magic writes the summed source and drain areas
of all fingers beside ``M``, and for others one finger's, so ``M`` multiplied
the summed junctions a second time. The NMOS drain areas came to 2.5 times and
the PMOS drain perimeters to 6 times those of the separate fingers.

Fix: ``layout/extract.tcl`` extracts the flattened cell finger by finger, and
``layout/merge_fingers.py`` joins fingers with the same nets, width and length
into one device with ``m`` (and the kit's ``mult``, which scales mismatch),
carrying one finger's share of their summed junctions. The totals of width,
junction area and perimeter agree with ``signoff extract`` within 1%, and the
MDAC settled in 36.8 ns at ss with either netlist of the same layout. Extracted
finger by finger, the two OTAs of the first drawn version carried 442
transistors each and a ``sha_loop`` run costs 4.4 times the CPU time of the
schematic.