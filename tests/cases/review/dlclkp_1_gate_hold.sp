* dlclkp_1 GATE hold against CLK rise: does clock-to-output push-out see a hold violation?
* Second review of the plan, case 1 (issue 5). tt, 25 C, 1.8 V, C-extracted netlist.
*
* GATE is high while CLK is low (latch transparent, M0 = 1). CLK rises as a straight ramp
* (20-80% in 0.1 ns, so 0-100% in 0.1/0.6 ns), 50% at 1.0833 ns; CLK falls at 3 ns (50% at 3.0833 ns).
* GATE falls with the same ramp, its 50% crossing t_h after CLK's 50% rise. Load 5 fF on GCLK.
* For each t_h (ps) the loop prints, all at 50% of VDD (0.9 V):
*   d_ps     CLK rise -> GCLK rise delay, or "none" if GCLK never crosses 0.9 V
*   push_pct (d_ps - reference d_ps) / reference d_ps x 100, the clock-to-output push-out
*   w_ps     GCLK high pulse width, 50% rise to 50% fall, or "none"
*   early    "early" if GCLK's 50% fall comes before CLK's 50% fall, else "-"
*   pk_v     peak of GCLK between 1 ns and 3 ns (while CLK is high)
*   m0_v     latch node M0 (a_642_307, the stored GATE) at 2.9 ns, just before CLK falls
* The reference (row REF) is run first with t_h = 1500 ps: GATE falls long after the latch has
* closed, so GCLK is the full pulse. The sweep covers -300 ps to +300 ps, finer where the latch
* stops keeping its 1 (this cell's hold against CLK rise is negative: GATE may fall before CLK).
*
* Run from a folder whose .spiceinit sets ngbehavior=hsa, ng_nomodcheck, num_threads=1, and where
* build/extracted/ is the project's build/extracted/ (written by `signoff extract signoff/utsig.toml
* sky130_fd_sc_hd__dlclkp_1`): ngspice -b dlclkp_1_gate_hold.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/sky130_fd_sc_hd__dlclkp_1.spice
.option scale=1e-6
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 1n 0 1.1666667n 1.8 3n 1.8 3.1666667n 0)
* placeholder; the loop sets GATE's pwl for each t_h by alter
vgate gate 0 pwl(0 1.8 2.5n 1.8 2.6666667n 0)
* ports: CLK GATE VGND VNB VPB VPWR GCLK
xdut clk gate vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_1
cload gclk 0 5f

.control
let clk50_s = 1.0833333e-9
let clkfall50_s = 3.0833333e-9
let half_ramp_s = 0.0833333e-9
* reference run, t_h = 1500 ps
let ta = clk50_s + 1500e-12 - half_ramp_s
let tb = clk50_s + 1500e-12 + half_ramp_s
alter @vgate[pwl] = [ 0 1.8 $&ta 1.8 $&tb 0 ]
tran 1p 4.5n
meas tran d trig v(clk) val=0.9 rise=1 targ v(gclk) val=0.9 rise=1
meas tran w trig v(gclk) val=0.9 rise=1 targ v(gclk) val=0.9 fall=1
let d_ref_ps = d * 1e12
let w_ref_ps = w * 1e12
set d_ref = "$&d_ref_ps"
echo "REF th_ps=1500 d_ps=$&d_ref_ps w_ps=$&w_ref_ps"
destroy all
echo "ROW th_ps d_ps push_pct w_ps early pk_v m0_v"
foreach th -300 -200 -170 -160 -157 -156 -155 -154 -153 -152 -151 -150 -148 -146 -144 -142 -141 -140.5 -140 -130 -100 -50 0 50 100 200 300
  let gate50_s = clk50_s + $th * 1e-12
  let ta = gate50_s - half_ramp_s
  let tb = gate50_s + half_ramp_s
  alter @vgate[pwl] = [ 0 1.8 $&ta 1.8 $&tb 0 ]
  tran 1p 4.5n
  let d = -1
  let w = -1
  let tf = -1
  meas tran d trig v(clk) val=0.9 rise=1 targ v(gclk) val=0.9 rise=1
  meas tran w trig v(gclk) val=0.9 rise=1 targ v(gclk) val=0.9 fall=1
  meas tran tf when v(gclk)=0.9 fall=1
  meas tran pk max v(gclk) from=1n to=3n
  meas tran m0 find v(xdut.a_642_307) at=2.9n
  if d > 0
    let d_ps = d * 1e12
    let push_pct = (d_ps - $d_ref) / $d_ref * 100
    set d_txt = "$&d_ps"
    set p_txt = "$&push_pct"
  else
    set d_txt = none
    set p_txt = none
  end
  if w > 0
    let w_ps = w * 1e12
    set w_txt = "$&w_ps"
  else
    set w_txt = none
  end
  set early_txt = "-"
  if tf > 0
    if tf < clkfall50_s
      set early_txt = early
    end
  end
  echo "ROW $th $d_txt $p_txt $w_txt $early_txt $&pk $&m0"
  destroy all
end
.endc
.end
