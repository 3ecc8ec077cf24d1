# Second review of the plan, case 1: GATE hold of dlclkp_1

`dlclkp_1_gate_hold.sp` is the shortest run that shows case 1 of the second review (issue 5):
sky130_fd_sc_hd__dlclkp_1 at tt, 25 C, 1.8 V, on the C-extracted netlist, 5 fF on GCLK.
GATE is high, CLK rises (straight ramp, 20-80% in 0.1 ns), then GATE falls (same ramp) with its
50% crossing t_h after CLK's 50% rise. For each t_h the deck prints the CLK->GCLK 50% rise delay,
its push-out against a reference run (t_h = 1500 ps), the GCLK high pulse width at 50%, whether
GCLK fell before CLK did, GCLK's peak while CLK is high, and the latch node M0 (a_642_307) just
before CLK falls. One deck, one model load, the sweep by `alter` of GATE's pwl.

## How to run

```
root=$(git rev-parse --show-toplevel)   # the project's root
cd "$root" && signoff extract signoff/utsig.toml sky130_fd_sc_hd__dlclkp_1
mkdir -p /tmp/review && cd /tmp/review
ln -sfn "$root/build" build
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
ngspice -b "$root/tests/cases/review/dlclkp_1_gate_hold.sp" > run.log 2>&1
grep -E '^(REF|ROW)' run.log
```

About 20 s on one core (ngspice 45). The "Error: measure ... out of interval" lines in run.log are
the rows where GCLK never reaches 0.9 V; the deck prints "none" there.

## What it printed (2026-12-19, ngspice 45, on this machine)

```
REF th_ps=1500 d_ps=156.727 w_ps=2002.22
ROW th_ps d_ps push_pct w_ps early pk_v m0_v
ROW -300 none none none - 0.00089284 3.31255E-06
ROW -200 none none none - 0.01262 3.35173E-06
ROW -170 none none none - 0.264375 3.41257E-06
ROW -160 none none none - 0.669273 3.4595E-06
ROW -157 none none none - 0.824558 3.48095E-06
ROW -156 none none none - 0.879601 3.48936E-06
ROW -155 186.776 19.1728 27.6938 early 0.936093 3.49855E-06
ROW -154 179.198 14.338 45.8724 early 0.99408 3.50862E-06
ROW -153 174.365 11.254 59.5231 early 1.05333 3.51973E-06
ROW -152 170.845 9.00821 71.3124 early 1.11394 3.53207E-06
ROW -151 168.138 7.28056 82.1676 early 1.17578 3.54587E-06
ROW -150 165.976 5.90109 92.6209 early 1.23894 3.56145E-06
ROW -148 162.768 3.85441 113.652 early 1.37019 3.59968E-06
ROW -146 160.554 2.44151 136.962 early 1.50944 3.65223E-06
ROW -144 158.99 1.44378 166.081 early 1.64915 3.73105E-06
ROW -142 157.873 0.730889 211.496 early 1.75859 3.87809E-06
ROW -141 157.436 0.452379 257.084 early 1.79755 4.04709E-06
ROW -140.5 157.241 0.328086 308.151 early 1.81163 4.25862E-06
ROW -140 157.061 0.212854 2001.89 - 1.8 1.79999
ROW -130 155.173 -0.991342 2003.78 - 1.8 1.8
ROW -100 155.037 -1.07812 2003.91 - 1.8 1.8
ROW -50 155.75 -0.623505 2003.2 - 1.8 1.8
ROW 0 156.41 -0.202518 2002.54 - 1.8 1.8
ROW 50 156.821 0.0602321 2002.13 - 1.8 1.8
ROW 100 156.763 0.0226509 2002.19 - 1.8 1.8
ROW 200 156.727 0 2002.22 - 1.8 1.8
ROW 300 156.727 0.000191416 2002.22 - 1.8 1.8
```

Reading it:
- t_h >= -140 ps: the latch keeps its 1 (M0 1.8 V), GCLK is the full pulse (2002 ps), and the
  delay stays within -1.1% .. +0.2% of the reference.
- -155 <= t_h <= -140.5 ps: the latch loses its 1 (M0 near 0 V) after GCLK has risen; GCLK falls
  before CLK does, a pulse of 28 to 308 ps instead of 2002 ps, peaking at 0.94 to 1.81 V. The
  delay moves by 19.2% at -155 ps, but by less than 10% from -152 ps on (9.0%: a 71 ps runt
  peaking at 1.11 V) and by 0.33% at -140.5 ps (a 308 ps pulse). A push-out criterion of 10% puts
  the hold at about -152.4 ps (linear between the -153 and -152 rows), 12 ps earlier than the
  earliest t_h of the sweep that keeps the pulse whole (-140 ps); any criterion above 0.33% lands
  inside the cut-pulse window.
- t_h <= -156 ps: GCLK has no rising edge at 50% (peak 0.88 V at -156 ps, 0.9 mV at -300 ps). This
  is also the right result of a met setup of a falling GATE, where there is no delay to push out.

The same four ROWs at -155, -152, -141 and -140 ps, run with a 0.25 ps time step instead of 1 ps,
moved the delay by at most 0.09 ps and the width by at most 0.53 ps.
