* {{title}}
* Utsig arc bench (decks/arc_delay.sp): one cell, its supplies, one ideal source per signal
* input and one capacitor per output. The models are loaded once; every point then sets each
* input's PWL waveform and each load by `alter` and runs a transient, without reloading.
*
* Timeline of a point (set by the alters, times in seconds):
*   t = 0            inputs at their start levels; a flip-flop is first cleared or loaded
*   t_event          the related pin's edge: a straight ramp whose 20-80% time is the index slew,
*                    centred on its 50% crossing (the kit's driver waveform "ramp")
*   t_event + window the output has settled; the next edge of the same run, or the end
*
.lib {{models}} {{section}}
* The cell: the C-extracted netlist, either as the characteriser's reader writes it back or, in a
* reference deck, by `.include` of the extracted file verbatim.
{{netlist}}
* The extracted netlist gives W and L in microns.
.option scale=1e-6
.option method=gear reltol={{reltol}} abstol=1e-13 vntol=1e-7 chgtol=1e-16
.temp {{temp_c}}
.param vdd={{vdd_v}}

* Supplies: VPWR and VPB at vdd, VGND and VNB at 0.
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* Signal inputs, each set per point by `alter @v<pin>[pwl] = [ t v ... ]`.
{{input_sources}}

xdut {{ports}} {{cell}}

* Output loads, each set per point by `alter cload_<pin> = <farads>`.
{{output_loads}}
.end
