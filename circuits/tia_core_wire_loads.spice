* hemlock-pixel core wire loads

* Estimated wiring of the drawn core, for the schematic sign-off only. The
* make target build/schematic/tia_core.spice puts these lines inside tia_core.
* The values are the drawn core's extracted wiring (build/extracted/tia_core.spice
* from signoff extract), rounded up, with the couplings between signal nets
* kept apart. Supplies and bias lines count as ground.

* IN, with its coupling to the feedback end
cwin IN VSSA 20f
cwinfb IN FB 3f

* fold, with its couplings to VO and IN
cwfold fold VSSA 12f
cwfoldvo fold VO 4f
cwfoldin fold IN 3f

* VO, with its couplings to OUT and the follower sink line
cwvo VO VSSA 19f
cwvoout VO OUT 2f
cwvovsf VO VSF 1f

* OUT, with its coupling to the follower sink line
cwout OUT VSSA 22f
cwoutvsf OUT VSF 3f

* FB, the follower sink line and the damping node
cwfb FB VSSA 5f
cwvsf VSF VSSA 11f
cwdamp vdamp VSSA 14f
