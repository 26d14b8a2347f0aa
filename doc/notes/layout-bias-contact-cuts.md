# Layout: undersized contact areas in Magic write no cut

The first blora_bias drops from the MIM plates painted via2 as a 0.2 um square and the via between metal 4 and metal 5 as a 0.8 um square, the sizes of the cuts. Magic's DRC was clean, yet the extraction put every metal 3 and metal 5 plate on a net of its own.

Magic's contact layers include their border. A via2 area writes cuts only from 0.28 um (a 0.2 um cut and a 0.04 um border) and a via4 area only from 1.18 um, as the squares-grid lines of the tech file's cifoutput section give. A smaller area writes no cut at all and raises no error.

The drops now paint 0.28 um via2 areas and 1.18 um via4 areas, as the procedures in draw.tcl and the buffer's Miller capacitor do. An open plate shows up only in LVS, so try an extraction as soon as the plates are joined.
