# Inductor studies

These studies hold the inductor2 model to a second calculation on the spiral that the kit's PCell draws, outside CI. They need PDK_ROOT and KLayout, and run ngspice once for the corners.

```
studies/inductor/check/run.sh
```

## check

check draws the inductor2 PCell at w 7 um, s 2.1 um and d 146.74 um with one, three and five turns, and prints for each the modified Wheeler formula, the leads' share, the model's l0, the model's L at 1 GHz, Greenhouse's sum on the drawn centre line with its self, parallel and inclined parts, and the drawn and modelled lengths. It then prints Greenhouse's sum on closed concentric octagons against the Wheeler formula, the filament solution's AC resistance factor of the TopMetal2 strip alone and between two neighbours at 1, 2, 3.937 and 6 GHz beside Yue and Wong's forms, and the design's inductor from designs/lna_uwb/sizes.json at f0. Last it gives that inductor's DC resistance and Q at f0 at each corner of the specification with the corner's TopMetal sheets, by the Tcl model at 27 C and at the corner's temperature and by the SPICE form in one ngspice run, and it stops where ngspice gives no Q. Its drawings go to build/studies/inductor_check/. A run takes about 15 s.

Its figures, with the runs that made them, are in doc/inductor_model.rst under Independent check and Metal corners.
