# Kvco at the lock point: the gate-capacitance bank

The band bank and the ring's base load were ideal capacitors. They became gate capacitance, an NMOS to vss and a
PMOS to vreg on each ring node and bit, so the bank moves with the ring over process and temperature, and its
capacitance grows with vreg, which lowers the ring's slope in the upper bands. The base load is 1350 fins a device
and the bank unit 178 fins, on the two-pair regulator with G = 0.81. All figures come from the schematic.

`kvco_lock_min` and `kvco_lock_max` of the ring testbench over 3.0, 3.5 and 4.0 GHz, `signoff sim
signoff/noscal7.toml ring --corner C` (each corner at -40, 25 and 125 C):

| Corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt, 0.70 V | up to 10.45 | | from 4.60 |
| ss, 0.665 V | 9.5 to 13.27 | up to 11.12 | 5.60 to 7.3 |
| ff, 0.735 V | 6.4 to 9.42 | from 5.54 | from 4.12 |

The ideal bank on the first regulator read 12.2 to 14.4 GHz/V at tt and 12.5 to 15.1 at ff, -40 C. The picked band
at the extremes is band 7 for 4.0 GHz at ss, -40 C (13.27 GHz/V) and band 17 for 3.0 GHz at ff, 125 C (4.12 GHz/V).
The crossings runs (`make crossings`) read 13.27 at ss, -40 C and 0.665 V, 4.90 at ff, 125 C and 0.665 V, and 5.50
at ss, 125 C with the passives at 0.8.

The bank narrowed the ss-to-ff spread that the cover rows needed, and it lowered Kvco at ff and cold. It could not
move the spread between slow and cold and fast and hot, which comes from the ring's own temperature dependence: the
hot ring gains little frequency per volt of supply (band 17 at ff, 125 C runs 2.73, 3.05 and 3.29 GHz at vcm - 60
mV, vcm and vcm + 60 mV).
