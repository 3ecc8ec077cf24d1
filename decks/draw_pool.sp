* {{title}}
* Utsig draw pool (decks/draw_pool.sp): many instances of each transistor size the cells use,
* each biased on, so that one `mc_source` draws every instance afresh and a read of each gives
* that many draws of its size's mismatch law. No transient is run; an operating point closes
* each job.
.lib {{models}} {{section}}
* Instance W and L are in microns, as the kit's model expressions expect.
.option scale=1e-6
.temp {{temp_c}}
.param vdd={{vdd_v}}

vsupply vdd 0 {vdd}

* nfet: drain and gate at vdd, source and bulk at 0; pfet: drain and gate at 0, source and bulk at vdd
{{devices}}
.end
