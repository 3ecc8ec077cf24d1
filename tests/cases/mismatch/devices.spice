* Three small devices shaped like the kit's
.subckt tiny_nfet d g s b mult=1
+
.param l = 1 w = 1 nf = 1
+ swx_vth = {tiny_vth0_nfet+tiny_mm_vth0_nfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

mtiny_nfet d g s b tiny_nmos l = {l} w = {w} nf = {nf}
* + deltox = {0.1*AGAUSS(0,1.0,1)}
+ delvto = {swx_vth*0.5+swx_vth*(0.02/l)}

.model tiny_nmos.1 nmos
+ level = 54 lmin = 1.5e-07 lmax = 1e-06 wmin = 4.2e-07
+ wmax = 1e-06 toxe = 4.1e-9
.model tiny_nmos.2 nmos (level = 54 lmin = 1.5e-07 lmax = 1e-06 wmin = 1e-06 wmax = 1e-05)
.ends tiny_nfet

.subckt tiny_pfet d g s b mult=1
.param l = 1 w = 1
mtiny_pfet d g s b tiny_pmos l = {l} w = {w}
+ delvto = {tiny_vth0_pfet-0.0025/l+tiny_mm_vth0_pfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model tiny_pmos pmos level = 54 toxe = 4.23e-9
.ends tiny_pfet

.subckt tiny_special d g s b
.param l = 1 w = 1 mult = 1
mtiny_special d g s b tiny_special__model l = {l} w = {w}
.model tiny_special__model.0 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07 wmax = 4.2e-7
+ vth0 = {0.5+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(tiny_special__vth0_slope/sqrt(l*w*mult))} lvth0 = 1e-8
+ toxe = {4.1e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.1e-9*1.0*(tiny_special__toxe_slope/sqrt(l*w*mult)))}
.model tiny_special__model.1 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.6e-07 wmax = 3.9e-7
+ vth0 = {0.4+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(tiny_special__vth0_slope/sqrt(l*w*mult))}
+ toxe = {4.1e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.1e-9*1.0*(tiny_special__toxe_slope/sqrt(l*w*mult)))}
.ends tiny_special

* slopes defined after the subckt that uses them, as in the kit
.param tiny_special__vth0_slope=5.0e-03
.param tiny_special__toxe_slope=2.0e-03
