# Behavioural loop

`blocks.sp` holds an ideal stand-in for every noscal7 block, named `<block>_behavioural` and
with exactly the ports of the transistor subcircuit. We use them to check the loop at its
design point without transistor models, and to swap single blocks into a transistor top level
by renaming the subcircuit it instantiates. They are built from B-sources, ideal elements and a
transmission-line delay, so they are bench material only and never go into `spice/` or signoff.

The stand-ins carry the design-point values as subcircuit parameters. The ring runs at
4.0 GHz in band 16 with vreg at 0.4375 V, has a gain of 6.4 GHz/V from vreg and moves 4 % per
band step. The LDO gives vreg = 1.25 vctrl with a 150 MHz pole, the pump sources or sinks
code times 1.65 uA, and the loop filter is R1 = 1.5 kOhm, C1 = 62 pF and C2 = 3.2 pF. The PFD
holds both outputs high for the 60 ps reset delay, the divider divides by the n bits and gives
fcnt = ck_div/16, and the bias block sources 10 uA and sets vcm = vdd/2 behind 10 Ohm. The hold switch defaults to 20 Ohm, near the transistor figures at tt.

Note that the ring phase and the divider counters have no DC path, so a top level must set
them with `.ic` (see `loop_behavioural.sp`). The ring outputs swing from vss to vreg and the
buffer stand-in slices n1 at 0.22 V. The ring has no vdd port, so it reads its band bits
against its own `vdd` parameter, which must be passed at other supplies.

## Running

From this folder:

```
ngspice -b loop_behavioural.sp
ngspice -b calibration_behavioural.sp
```

Each run takes about half a minute, writes its waveforms to a `.dat` file and calls its own
script (numpy only). The loop deck locks at N = 16, pump code 27 and band 16, moves the
reference edges by `phase_step` (100 ps) at about 25 ns and prints the phase error of every
reference cycle. The calibration deck asserts hold and the PFD override at test code 24,
forces UP and then DN, and prints both ring frequencies, D and the resulting pump code.

## Results

| run | overshoot (%) | settle_ns (within 5 ps) | 16-cycle p-p below 10 ps from (ns) | lock_error_ps at 360 ns |
|---|---|---|---|---|
| 50 ps step | 19.0 | 176 | 112 | 0.7 |
| 100 ps step | 19.3 | 216 | 124 | 1.5 |
| 100 ps step, linear model | 19.6 | 220 | | |

Times are counted from the step. Every reference cycle of the settled window holds exactly
16 VCO cycles. The linear model uses the same parameters with the LDO pole and half a reference
period of delay, and gives a crossover of 5.3 MHz, 57.6 degrees of phase margin and an 8.6 MHz
closed-loop bandwidth.

From a 50 ps step the 16-cycle window stays below 4.5 ps peak to peak once it ends 125 ns
after the step. We therefore plan the transistor lock run with a 50 ps step about 25 ns into
the run and a stop at 200 ns, which leaves about 5 ps for transistor effects. A 100 ps step
peaks at 8.8 ps in the same window and leaves too little margin.

In the calibration run the pump code is round(24 K N / D) with K = 4.277, which puts the
design point on code 27. With an ideal hold path we read D = 60.9 and code 27. The 100 Ohm
hold switch and the 100 Ohm vcm output add to R1 during the test, so the default run reads
D = 68.6 and code 24. The hold switch and vcm buffer together must stay below about 25 Ohm,
or K must include their nominal resistance. Note also that a real counter reads whole counts,
so D can move by one count either way. At D = 61 one count is 0.44 codes, and the ideal case
can land on code 26 as well as 27. A window of 256 reference cycles would halve that step.
