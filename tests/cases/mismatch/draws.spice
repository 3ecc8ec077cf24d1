* Draws that have no normal local law
.param tiny_process = {MC_PR_SWITCH*AGAUSS(0,0.01,1)}

.subckt tiny_square d g s b mult=1
.param l = 1 w = 1
+ swx = {1e-3*AGAUSS(0,1.0,1)}
mtiny_square d g s b tiny_sq l = {l} w = {w}
+ delvto = {swx*swx*1e3}
.model tiny_sq nmos level = 54
.ends tiny_square

.subckt tiny_product d g s b mult=1
.param l = 1 w = 1
mtiny_product d g s b tiny_pr l = {l} w = {w}
+ delvto = {1e-3*AGAUSS(0,1.0,1)*AGAUSS(0,1.0,1)}
.model tiny_pr nmos level = 54
.ends tiny_product

.subckt tiny_shared d g s b mult=1
.param l = 1 w = 1
mtiny_shared d g s b tiny_sh l = {l} w = {w}
+ delvto = {tiny_process+1e-3*AGAUSS(0,1.0,1)}
.model tiny_sh nmos level = 54
.ends tiny_shared

.subckt tiny_uniform d g s b mult=1
.param l = 1 w = 1
mtiny_uniform d g s b tiny_un l = {l} w = {w}
+ delvto = {AUNIF(0,1e-3)}
.model tiny_un nmos level = 54
.ends tiny_uniform
