# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic (pre-layout
transistors with estimated wire loads) unless a line says otherwise.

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

**Detector state at release.** The weak keepers that give the detector its operating point make that point
bistable, so a run could start with the UP flip-flop set and slip one cycle. The loop bench asserts the override for
0.4 ns at the start, 0.2 ns as UP and 0.2 ns as DN, so the flip-flops are cleared and the pump's net charge is near
zero. The controller must do the same at every release.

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
