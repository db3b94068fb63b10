Stress measurement killed for memory
====================================

The stress bench's post script was killed with no output. The bench saves every
node, about 970 vectors, and spicelib loaded all of them to pick the 160 that
the devices need, which took 24 GB.

Fix: ``sarp.rawfile.read_raw`` reads the header first and asks spicelib for the
named vectors only. The same read now takes 0.5 GB and under a second.
