Design notes
============

No design failure has been recorded yet. The bitcell schematic is a first cut and has not been simulated.
