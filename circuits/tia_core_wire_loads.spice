* hemlock-pixel core wire loads

* Estimated wiring of the drawn core, for the schematic sign-off only. The
* make target build/schematic/tia_core.spice puts these lines inside tia_core.
* The values are the drawn core's extracted wiring (make netlists), rounded
* up, with the couplings between signal nets kept apart. Supplies and bias
* lines count as ground.

* IN, with its coupling to the feedback end
cwin IN VSSA 20f
cwinfb IN FB 4f

* fold, with its couplings to VO and IN
cwfold fold VSSA 12f
cwfoldvo fold VO 3f
cwfoldin fold IN 3f

* VO, with its coupling to OUT
cwvo VO VSSA 17f
cwvoout VO OUT 6f

* OUT and FB
cwout OUT VSSA 20f
cwfb FB VSSA 5f
