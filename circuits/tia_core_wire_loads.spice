* hemlock-pixel core wire loads

* Estimated wiring of the drawn core, for the schematic sign-off only. The
* make target build/schematic/tia_core.spice puts these lines inside tia_core;
* the values are the wiring that extraction of the drawn core gives each net
* (make netlists), rounded up.
cwin IN VSSA 25f
cwfold fold VSSA 17f
cwvo VO VSSA 26f
cwout OUT VSSA 26f
