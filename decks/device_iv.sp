* {{title}}
* Utsig device bench (decks/device_iv.sp): drain current of single transistors at |Vds| = vdd
* against |Vgs|. Every size is its own instance with its own drain source, so one DC sweep of the
* gate gives every current, and one `mc_source` draws every instance afresh.
*
* nfet:  drain at vdd through vd<k>, gate at vg, source and bulk at 0
* pfet:  source and bulk at vdd, gate at vdd - vg, drain at 0 through vd<k>
* So vg is |Vgs| for both, and |i(vd<k>)| is the device's |Id|.
*
.lib {{models}} {{section}}
* Instance W and L are in microns, as the kit's model expressions expect.
.option scale=1e-6
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.temp {{temp_c}}
.param vdd={{vdd_v}}

vsupply vdd 0 {vdd}
vg gn 0 0
egate gp 0 vdd gn 1

{{devices}}
.end
