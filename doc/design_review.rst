Second review of the plan: the cases
====================================

These are the four cases of the second review of the plan, filed by a person as an issue (issue 5)
and found by reading the plan and the specification, with nothing simulated. Each was checked
against Utsig architecture (sections 3, 4.3, 4.4, 4.5, 4.6, 5 and 8). Case 1 was simulated: one
deck on one cell at one corner (tt, 25 C, 1.8 V). Cases 2, 3 and 4 concern parts that are not built
yet (LVF sigma checks, SDC, transition sigma); no simulation can show them, so they were only read.
All four held for the plan. Each rule now stands in a row of the pending list (signoff/pending),
keyed by the part it belongs to, and is to be built with that part.


1. Clock-to-output push-out cannot find latch, clock-gate and removal constraints
---------------------------------------------------------------------------------

**Held** (simulated for the hold of a falling GATE on dlclkp_1; the rest read).

Utsig architecture 4.3 finds setup and hold by a search on the clock-to-output push-out. On a clock
gate, a GATE that falls just too soon lets GCLK rise and then cuts it: the latch loses its 1 after
the output has risen, the rising edge stays nearly on time, and the search accepts a hold time that
ships a shortened or runt GCLK. Where the right result is no output edge at all (setup of a falling
GATE, hold against a rising GATE, dlxtn_1 whose D is taken at the closing edge, dfrtp_2 removal),
there is no delay to push out, and section 3 makes the absent crossing an error.

Evidence. Deck tests/cases/review/dlclkp_1_gate_hold.sp (how to run it and its whole output are in
the README.md beside it), run by ``ngspice -b dlclkp_1_gate_hold.sp`` on the C-extracted netlist of
``signoff extract signoff/utsig.toml sky130_fd_sc_hd__dlclkp_1``: GATE high, CLK rising (straight
ramp, 20-80% in 0.1 ns), GATE falling t_h after CLK's 50% crossing, 5 fF on GCLK. All at 50% of VDD;
the reference run (t_h = 1500 ps) gives a delay of 156.73 ps and a pulse of 2002 ps.

==========  ===========  =========  ===========  ==========  ==============
t_h (ps)    delay (ps)   push-out   GCLK pulse   GCLK peak   latch node M0
==========  ===========  =========  ===========  ==========  ==============
-300        none         none       none         0.9 mV      lost
-156        none         none       none         0.88 V      lost
-155        186.8        19.2%      27.7 ps      0.94 V      lost
-153        174.4        11.3%      59.5 ps      1.05 V      lost
-152        170.8        9.0%       71.3 ps      1.11 V      lost
-150        166.0        5.9%       92.6 ps      1.24 V      lost
-145 [*]_   159.7        1.9%       150.5 ps     1.58 V      lost
-141        157.4        0.45%      257 ps       1.80 V      lost
-140.5      157.2        0.33%      308 ps       1.81 V      lost
-140        157.1        0.21%      2002 ps      1.80 V      kept
0           156.4        -0.20%     2003 ps      1.80 V      kept
300         156.7        0.00%      2002 ps      1.80 V      kept
==========  ===========  =========  ===========  ==========  ==============

.. [*] From the same deck with its t_h list set to -162 to -138 ps in 1 ps steps; the other rows
   are the kept deck's own output.

From t_h = -155 to -140.5 ps the latch loses its 1 after GCLK has risen and GCLK falls before CLK
does. A 10% push-out criterion puts the hold at about -152.4 ps (linear between the -153 and -152
rows), where GCLK is a runt about 66 ps wide peaking near 1.09 V, 12 ps earlier than the earliest
t_h that keeps the pulse whole (-140 ps); any criterion above 0.33% lands inside that window. At t_h
of -156 ps and earlier GCLK has no rising edge: that is also the right result of a met setup of a
falling GATE, with no delay to search on. A 0.25 ps time step moved these delays by at most 0.09 ps.

Read in the kit's Liberty (attribute names and structure only, no value): dlclkp_1 has, on GATE, a
setup_rising and a hold_rising timing group related to CLK, each with rise_constraint and
fall_constraint on the template vio_3_3_1 (related_pin_transition by constrained_pin_transition,
3 x 3), and on CLK a min_pulse_width group with a fall_constraint only (template constraint_3_0_1,
related_pin_transition). Its GATE timing groups also carry violation_delay_degrade_pct, so the kit's
own tables name a delay-degradation criterion; an outcome search may land away from them, and its
criterion is then written in the report and in models.differs (Utsig architecture 4.3). The same
reading gives 42 setup, hold, recovery and removal tables over the seven cells, as section 8 counts.
The case's 11 matches the tables whose right result is no output edge (dlclkp_1 2, sdlclkp_4 4 on
GATE and SCE, dlxtn_1 4, dfrtp_2 removal 1); the hold of a falling enable shown here adds one table
for each enable pin, at least 14.

What the project does. Rows ``spec:constraint-outcome-search`` ("setup and hold of latches and
clock gates (dlxtn_1, dlclkp_1, sdlclkp_4) searched on the outcome (wrong stored value, a GCLK
glitch, or a GCLK pulse shortened past a stated limit), by bisection, with the CI minutes counted
again") and ``spec:dfrtp_2-constraints`` ("removal must be searched on the outcome (a wrong stored
value), not on clock-to-output push-out, since the right result is no Q edge"). Together they cover
17 tables: every setup and hold of the three latch and clock-gate cells, and dfrtp_2 removal. They
are built with the constraint search. For the minutes: with the figures of the first review (DR10:
12 bisection runs a point against about 5 for the secant, 0.25 to 0.56 s a run), bisection on
these 17 tables of 9 points adds about 270 to 600 CPU-s, 2 to 5 minutes on 2 cores, per corner.


2. CI never checks the LVF sigma of four of the seven cells
-----------------------------------------------------------

**Held** (read, not simulated).

Utsig architecture 8 runs LVF and Monte Carlo in CI only for the ci_sample (sdfxtp_1, clkbuf_4,
sdlclkp_4); the other cells' sigma is computed and checked only by ``utsig run --full``, whose
committed report names its run. Section 5 leaves sigma out of what ``signoff run`` judges. So a
later commit that breaks the sigma of a cell outside the ci_sample, with its nominal tables
unchanged, leaves CI green, and nothing ties the shipped sigma to a passing ``--full`` run of the
commit that ships it.

Recount from the cell table of section 4.3 (and the kit's timing groups): 17 delay arc-edges. The
ci_sample covers 6: sdfxtp_1 CLK->Q rise and fall, clkbuf_4 A->X rise and fall, sdlclkp_4
CLK->GCLK rise and fall. Left unguarded are 11, on four cells: dfrtp_2 CLK->Q rise and fall and
RESET_B->Q (clear, fall only); edfxtp_1 CLK->Q rise and fall; dlxtn_1 D->Q and GATE_N->Q, each
rise and fall; dlclkp_1 CLK->GCLK rise and fall. That is the clear arc and every latch arc, as the
case says. Its cost holds as arithmetic: 4 of 49 grid points of the 42 minutes that the ci_sample
leaves out is about 3.4 minutes; the Monte Carlo of one point for the 6 arcs, 200 samples at about
0.17 s, adds about 1.7 minutes on 2 cores (3.1 if rise and fall run apart). With tt alone CI's
lines sum to 44 minutes, so it fits; with ss and ff (about 58) it passes the 60-minute line.

What the project does. Row ``spec:sigma-vs-monte-carlo`` now carries: "in CI one fixed off-grid
point for every arc of every cell, not only the ci_sample cells", built
with the Monte Carlo check, and now also "a passing ``utsig run --full`` of the release commit"; the CI minutes are to be counted again
when ss and ff land, as section 8 already does for each corner.


3. The SDC derate values are undefined, and their check cannot see a wrong value
--------------------------------------------------------------------------------

**Held** (read, not simulated).

Utsig architecture 4.6 writes the SDC's set_timing_derate values "from the cells' C", naming no N
(the AOCV table there names N = 3) and no rule for which cell's C sets the one clock value and the
one data value. The check of section 5 compares OpenSTA's slack with a hand sum that uses the same
derates read from the file, so it checks how the derates are applied, not their size. With
C = 0.03, 1.03/0.97 and 1.09/0.91 both pass it, and the first carries a third of the margin. The
POCV check compares C, not the SDC.

What the project does. Row ``spec:sdc-derates``: "each value 1 +- N*C with N = 3 by default and C
the largest among the cells it covers, checked against a hand calculation from Monte Carlo
sigma/mu (second review, case 3)", built with the SDC writer.


4. No check compares the output-transition sigma with a reference
-----------------------------------------------------------------

**Held** (read, not simulated).

Utsig architecture 4.4 computes the output-slew sigma ("the same for the output slew") and 4.6
writes ocv_sigma_rise_transition and ocv_sigma_fall_transition, early and late. The Monte Carlo
reference of 4.5 is defined for delay only (surrogate D(delta), residual delay minus surrogate),
and the other checks of section 5 (mean against nominal, early/late order, AOCV chain, POCV, timed
path) judge delay or path timing. A writer that swaps or doubles the transition tables can pass
every listed check, and ``signoff run`` does not judge sigma.

What the project does. Row ``spec:transition-sigma-vs-monte-carlo``: "ocv_sigma_rise/fall_transition
early and late against output slew measured in the same Monte Carlo runs, paired, so a swapped or
doubled transition table fails (second review, case 4)", built with the Monte Carlo check. One point
from reading, for when it is built: a swap of rise and fall moves each value only by their
difference, so at a point where the two edges' sigmas differ by less than the 10% bound a swap
passes; as with the early/late order check (section 5, DR3), the swap is to be judged where the two
edges differ most.
