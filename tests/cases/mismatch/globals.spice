* Matching constants and corner offsets
.param
+ tiny_vth0_nfet = {0.0+corner_factor*0.0} ; corner offset
* a comment line inside the list
+ tiny_mm_vth0_nfet = 4.0e-03 $ nfet matching constant
+ tiny_mm_vth0_pfet = 9.9e-03 tiny_vth0_pfet = -0.01
.param corner_factor = 1

* a later definition replaces the one above
.param tiny_mm_vth0_pfet = 6.0e-03
