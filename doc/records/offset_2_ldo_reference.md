# vctrl offset, attempt 2: regulator's second input from the vdd/2 divider

Row `vctrl_offset_3sigma`, three sigma of the vctrl offset at mid-rail, at most 60 mV. Bench `vctrl_offset`, 30 fixed
seeds with 10 mV sigma of `delvtrand` on each of the 37 transistors of the bias block, the hold switch and its driver,
and the regulator, and the linearised sigma from +10 mV on each transistor alone.

## Change

While `hold` is asserted vctrl equals vcm, and the regulator's second input is vcm too, so the vcm buffer's offset
moves both regulator inputs and reaches vreg one for one. Referred to vctrl it is divided by the regulator's gain
G (0.76 at tt), so each buffer input device was worth 12.4 mV. We fed the regulator's second input from the
divider node `ref` instead of the buffered vcm. The buffer's offset then reaches vreg only through the vctrl input,
as G times the offset, which is the offset itself referred to vctrl.

The trial circuit was not kept. `bias` got `ref` as a sixth port, and the offset, gain and start-up decks of the
offset bench wired the regulator's `vcm` pin to it:

```
-.subckt bias ibias_pump ibias_ldo vcm vdd vss
+.subckt bias ibias_pump ibias_ldo vcm vdd vss ref
-Xbias ibias_pump ibias_ldo_out vcm vdd 0 bias
+Xbias ibias_pump ibias_ldo_out vcm vdd 0 vref bias
-Xldo vctrl vcm vreg ibias_ldo vdd 0 ldo
+Xldo vctrl vref vreg ibias_ldo vdd 0 ldo
-Xldo vcm vcm vreg ibias_ldo vdd 0 ldo
+Xldo vcm vref vreg ibias_ldo vdd 0 ldo
```

## Figures

`signoff sim signoff/noscal7.toml vctrl_offset --corner tt -j 1`, schematic, 46.4 s of CPU.

| Figure | Before | Attempt 2 |
|---|---|---|
| Sigma, 30 seeds | 24.0 mV | 21.8 mV |
| Three sigma, 30 seeds | 72.0 mV | 65.4 mV |
| Linearised sigma | 26.4 mV | 23.4 mV |
| Linearised three sigma | 79.1 mV | 70.2 mV |
| Worst sample (seed 3) | -73.6 mV | -68.9 mV |
| Regulator gain | 0.763 | 0.765 |

Largest shares of the linearised sigma (vctrl offset for +10 mV on the device alone):

| Device | Before | Attempt 2 |
|---|---|---|
| `xbias.nin_fb` | -12.4 mV | -10.1 mV |
| `xbias.nin_ref` | +12.4 mV | +9.9 mV |
| `xldo.nfb_ctrl` | -10.1 mV | -10.1 mV |
| `xldo.nin_ctrl` | +10.0 mV | +10.0 mV |
| `xbias.nload_g` | -7.5 mV | -6.1 mV |
| `xbias.nload_d` | +7.2 mV | +5.7 mV |
| `xldo.nload_o` | -5.7 mV | -5.7 mV |

## Outcome

The row is still missed at tt, as the shares predict: the buffer's input pair and the regulator's vctrl pair each
give 14 mV sigma of vctrl, which is 60 mV of three sigma on their own. It was not run at ss and ff.

The change has costs that the offset bench does not see, and they were not simulated. The regulator's vcm filter
(2 kOhm and 100 pF) would hang on the 500 kOhm divider, which then follows a supply ramp with a time constant of
about 50 us instead of tracking it, so the first band trial would see the wrong reference. The divider's own noise
would reach the regulator without the buffer's filtering.
