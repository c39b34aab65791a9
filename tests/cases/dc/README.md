# DC bench cases

We feed these folders to `benches/dc_post.py` from `tests/test_dc_post.py`. Each holds the six wrdata files that `benches/dc.sp` writes, with a few points per segment, written by `write_sweeps` in the test module. The tap sits at 0.4 VSTORE and the predicted trip at 3.0 V unless noted.

| Folder | Rising sweep | Falling sweep |
|---|---|---|
| `normal` | PUMP_EN drops between 2.99 and 3.00 V | PUMP_EN rises between 2.96 and 2.95 V |
| `no_rise_crossing` | PUMP_EN stays high up to 3.3 V | as in `normal` |
| `no_fall_crossing` | as in `normal` | PUMP_EN stays low down to 1.5 V |
| `two_crossings` | drops near 2.895 V, recovers at 2.93 V, drops again near 2.995 V | rises near 2.965 V, drops at 2.95 V, rises again near 2.935 V |
| `swapped_edge` | as in `normal` | PUMP_EN starts high and falls between 2.96 and 2.95 V |

In `normal` we also placed

- a PUMP_EN/VSTORE dip to 0.999 at 2.0 V, which sets en_below
- a deeper dip at 2.95 V, inside the last 50 mV under the trip, which en_below must skip
- a tap 1 mV above 0.4 VSTORE at 2.8 V, which sets tap_err

The tests build damaged files and the cases at the specification limits in tmp_path.
