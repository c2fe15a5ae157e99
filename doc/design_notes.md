# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic (pre-layout
transistors with estimated wire loads) unless a line says otherwise.

## Run time

The first lock run at tt (about 220 ns of the whole transistor top at a 4 ps maximum step) took 493 CPU seconds in
`make loop` alone on the machine, and the whole loop bench 844 s. At ff, with 2 ps steps, the whole bench took
1660 s. A 2 ps step costs 4.4 s a nanosecond against about 2 s at 4 ps, and the ring's frequency agreed within 0.03%
between the two.

The bench now runs 360 ns after the release and up to four alignment runs. Run one corner at a time, each through
`signoff sim signoff/noscal7.toml loop --corner C`, with the three corners in parallel on a fully loaded machine,
it took these CPU times:

| Corner | Step | Lock run (s) | Whole bench (s) |
|---|---|---|---|
| tt | 4 ps | 927 | 1527 |
| ss | 4 ps | 938 | 1495 |
| ff | 3 ps | 1132 | 1868 |

ff is 31 minutes, just over the 30 minutes at which the two-run scheme should take over. That scheme is not built,
so ff stays on the whole transistor run and the overrun is listed as open. The whole `.ci/run` on a clean clone
took 31 minutes of wall time before these changes and has not been timed since.

## Open against the plan

**Kvco is 12 to 15 GHz/V at the 4 GHz lock point**, against the plan's 6 to 12. The slvt ring follows roughly
f = k (vreg - 0.2 V), so with the LDO's gain of 1.25 the gain from vctrl comes out near 3.6 f per volt. The MOS
base load, minimum length and wide bank switches were the lowest-gain choices found. The gain calibration absorbs
it (D = 113 and code 17 at tt, where the plan expected D near 61), but the jitter budget rests on 12 GHz/V at most,
so this stays open for the model and jitter work.

**Band step is 6.5% at band 0** (8.2% at ss), falling to 2.2% at band 31 and 4 to 4.7% between 3 and 4 GHz. With
4% steps the bank could not cover 3.0 and 4.0 GHz at mid-rail at both ss and ff, because the ring's speed spreads
by 1.4 to 1.5 times between them and the bank capacitors move another 20% each way. The band search takes the
nearer of the two bands around the target, so the residual stays within half a step, inside the 8% band check.
Two project rows hold the mid-rail cover at every corner and temperature.

## Loop

**Behavioural divider stand-in lost its count at the wrap.** Its master and slave stages switched at the same
threshold of ck_div, so for about a picosecond both conducted and the master followed the slave. We gave them
non-overlapping thresholds at 30% and 70% of vdd.

**Behavioural loop was slow and noisy.** Every expression sliced its inputs against the supply again, which doubled
the time a step, and the default tolerances left 1 to 3 ps of numerical timing noise a cycle. Slicing each input
once into its own node, and reltol = 3e-4 with a 10 ps maximum step, gave results within 0.2 ps of a 2 ps step run.

**Behavioural top had no operating point.** The ring phase, divider count and detector state have no DC path. We
added 1 GOhm leaks on the held states and a weak pin on the ring phase that acts only at the operating point.

**Gain estimate read code 24 instead of 27 on the stand-ins.** During the two-point test the hold switch and the vcm
buffer sit in series with R1. With 100 Ohm each, D rose by 13%. The transistor switch (16.5 Ohm at tt, 23.6 Ohm at
ss) and vcm buffer (8 Ohm at tt, 17.7 Ohm at ss) keep the sum under the 45 Ohm that the bandwidth budget allows.

**Whole top had no operating point.** The TSPC nodes of the divider float at DC, and the OSDI BSIM-CMG model
returned NaN in every operating-point method, even with a 1 TOhm shunt. `rshunt=1e9` on every node, set once in the
configuration's ngspice options, converged in every divider case tried and for the whole top at tt. It loads no
node measurably. At ss the whole top also needs the divider's clock held low, as described below.

**First divider period after the operating point is short.** The chain starts from whatever state the operating
point leaves, so its first output period was about 1 ns short. Aligned to that first edge, the lock run began with a
1 ns error in place of the intended 43 ps, and after 260 ns it was still on the slow tail of the zero (6.6 ps
peak-to-peak, still falling). The lock run now starts like the controller's release: override on and pump at code 0,
then both released 0.5 ns before the first reference edge, which leads the first regular divider edge by the step.

**Preset vctrl missed 4 GHz by 73 MHz.** The straight line through the two held points misses the ring's curved
tuning law. With a behavioural divider, the phase ran 394 ps away before the loop caught it. The alignment run now
reads the free-running frequency at the line's vctrl and corrects the preset along the held slope. One correction
still leaves 1.6 MHz at tt (73.1 MHz, then 1.597 MHz), so the bench repeats it until the error is under 0.3 MHz,
for at most four runs. Three runs are enough at tt and ff (0.029 and 0.024 MHz) and two at ss (-0.062 MHz).

**Phase-step response overshot 44%.** In the first tt lock run the error went from 43 ps to -19 ps and still sat
near -8.5 ps after 210 ns, against the 19% that the stand-ins and the 57-degree design give. Two things made it
look worse than it was. The release carried a frequency error, because the single preset correction left the
ring 1.66 MHz fast (4.00166 GHz), and a fast ring walks the divider edge earlier by 1.7 ps a reference cycle
until the loop has moved C1. The second is that the loop settles to a static offset of -5.3 ps at tt, not to zero,
and the 44% was read against zero. With the preset iterated to 0.028 MHz, the tt run goes from 43.5 ps to a
trough of -15.4 ps and settles at -5.3 ps, which is 20.6% of the 48.8 ps step, close to the stand-ins. ff gives
23.7% (52.6 to -16.6 ps, settling at -3.4 ps). The static offset (-3.4 to -7.9 ps over the corners) is not
investigated yet. The leak into vctrl is under 1 nA at tt, so it is more likely a skew between the reference and
divider paths inside the detector.

**Release at ss carried a frequency step.** While the override forces UP at code 0, about 0.1 uA flows into vctrl
at ss and 125 C, which holds vctrl 0.19 mV above C1 across R1 (1.8 kOhm at ss) until the release. We take it for
leakage of the pump's off code switches, but have not traced it. At the release the current stops and vctrl falls
toward C1, which is about 2.2 MHz at 12 GHz/V. The alignment measures the ring with the offset in place, so its
-0.039 MHz does not show this. The ss response has no overshoot and falls from 30.3 ps straight to -7.9 ps while C1
charges by 0.21 mV. The release state hands both vctrl and C1 to the model for this reason.

**Lock run started 310 ps away from its alignment.** The `.ic` on ck_div used to pull the ring off its balance
point at the operating point, so it also started the ring at the same instant in every deck. Without it the ring
starts from numerical noise, at a time that depends on each deck's time steps, and the first lock runs after the
change began at -271 ps (tt) and +276 ps (ss) in place of the intended 50 ps. Every loop deck now starts one ring
node at vss, which starts the ring at once, and the lock run's divider edges then match the alignment run within
1 ps up to the release.

**Stand-in divider stopped the operating point with a transistor ring.** With the ring's nodes at mid-rail, the
clock opened both counter gates at once and the rounded count made a discontinuous loop for Newton. The stand-in's
counters now stand still at the operating point.

**Stand-in ring drew no current.** Against the transistor LDO the unloaded regulator ran high, the band search
picked band 18 and the gain estimate asked for code 72. The stand-in now has a 180 Ohm load on vreg, about the
ring's current.

**Detector state at release.** The weak keepers that give the detector its operating point make that point
bistable, so a run could start with the UP flip-flop set and slip one cycle. The override also holds both
flip-flops clear, so the lock run keeps it on until the release, and the controller must do the same.

**Buffer bench and the whole top at ss lost their operating point.** At DC the buffer's self-biased slicer leaves
ck_div high, which is the evaluate phase of the divider's TSPC cells, so their dynamic nodes float with only the
shunt holding them. The buffer bench failed at 125 C and the whole top at ss. We first held ck_div low with an
`.ic`, but that only fixes the simulator's starting point, and the real divider would wake up in the same undefined
state. The divider now has an enable input, `ck_en`, which the controller holds low in reset. A NAND2 and an
inverter in front of the chain hold the internal clock of every 2/3 cell and of the divide-by-16 ripple low while
`ck_en` is low, so every cell sits in precharge. No bench sets an `.ic` on ck_div any more. The gate adds 12.5 ps
between ck_div and fdiv (31.3 to 43.8 ps) and 5.5 uW (10.7 to 16.2 uW) at 4.4 GHz in the divider bench at tt, and
the divider still divides exactly at every N. The extra delay is inside the loop, so it only moves the edge that
the detector sees. The buffer bench, which now releases `ck_en` 0.5 ns into the run, reads a duty of 49.9 to 50.9%
at tt, ss and ff over every temperature and both wire scales.

**NaN at ff and -40 C.** The first band run at ff stopped on "time step too small" at vdd, which was only the first
free node after the solution had turned to NaN. One divcell clocked by an ideal source reproduces it at its first
falling clock edge with ff models at -40 C, and not at tt or at 0 C. A Newton iterate overflows inside the FinFET
model at the 4 ps maximum step. The divider's clock enable did not change this, and the whole top still failed at
3.4 ns with 4 ps steps. At 3 ps it runs clean, so the loop bench uses 3 ps steps at ff.

## Charge pump

**Long devices gave no output resistance.** Going from 40 nm to 320 nm left the UP/DN drift at about 8% over the
control range, because these models gain almost nothing in output resistance with length. A replica leg and a
servo on the PMOS bias now set the UP current equal to the DN current at the actual vctrl.

**Servo offset of 1.3%.** The servo pair's drains sat at vdd and at pbias. A matching diode on the other drain fixed it.

**Code switches leaked.** With slvt, 63 off fins leaked 0.5 uA at 125 C, so code 1 read 2.22 uA. The switches are lvt.

**Dummy node collapsed with the pump held one way.** The replica amplifier's 40 uA tail was below the 45 uA of code
27 and starved at 0.25 V. A 42-fin tail and 48-fin input pair fixed it.

**UP/DN mismatch of 5.2% at ss and code 63.** The drop across the steering switches starved the sources. The
switches went from 16 to 24 fins (PMOS) and 8 to 12 (NMOS).

## Phase-frequency detector

**No operating point.** The TSPC state node floats while its clock is low, so gmin and source stepping failed.
Weak keepers (one fin, 40 nm) hold it.

**DN fell 4 ps after UP.** The override level sat inside the normal pull-down path of the first output gates. The
override is now decoded into force signals, so each output is a plain NAND2 or NOR2.

**Reset pulse of 32 ps.** The lagging output reached only 80% of vdd. A 40 nm inverter pair and a one-fin NAND stack
in the reset path give 59 ps at tt.

**Run aborted at ff.** An ideal code source that drove the pump's gates directly stopped the run with "timestep too
small". Every controller output in the benches now has 1 kOhm of source impedance.

## Bias and loop filter

**I_LSB times R1 drifted with temperature.** The first beta multiplier ran in weak inversion, which gave +35% and
-20% over the corners. Strong-inversion devices at 100 nm with a 1:2 ratio give +1% and -12%.

**vcm overshot by 140 mV and settled in 415 ns.** The first lag network (16 kOhm, 3.5 pF) crossed at 4 MHz with C1
attached and wound up during slewing. 80 kOhm with 0.1 pF crosses at 50 MHz and settles in 34 ns.

**vcm output resistance too high.** An lvt output stage gave 23 Ohm at tt and 34 Ohm at ss. An rvt stage (53 and 47
fins) near weak inversion doubles the transconductance for the current.

**Buffer tail in triode.** Mirrored from the core's long-channel gate, the tail gave 6 uA instead of 10. It has its
own weak-inversion leg now.

**Hold switch leaked.** A 320-fin slvt switch drooped 2.1 mV/us at ss. An lvt switch leaks a quarter as much for the
same on-resistance, and 480 fins give 0.55 mV/us.

**vcm phase margin with the switch open.** 42 degrees at ff with 10 pF on vcm. 15 pF gives 49 degrees.

## Output buffer

**Duty moved 4% when the slicer was resized.** Its bias came from a separate replica inverter that had to match the
slicer's N:P ratio. The feedback resistor now comes from the slicer's own output, which also halves the effect of
mismatch.

**Cross-coupled edge merger lost its operating point.** It failed (NaN) in up to 14 of 90 mismatch samples. A
one-way merger (p drives n) failed in none of 120.

**Self-bias not settled.** With 1 MOhm feedback the input bias had not settled in 5 ns and the duty read 52.5%.
500 kOhm settles in about 1 ns, and the bench measures after 3 ns.

**Duty of 47% with an equal-fin output stage.** The drivers were upsized with two extra PMOS fins on the last stage,
which also made the duty change less over the corners.
