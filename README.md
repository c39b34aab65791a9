# kontrip

kontrip sizes, draws and signs off a current-mode threshold sensor for energy-harvesting chips. The sensor watches
the storage node VSTORE and drops the charge pump's enable PUMP_EN once VSTORE reaches its target. It follows the
sensor of "A Sensing Scheme Utilizing Current-Mode Comparison for On-Chip DC-DC Converter" (Korean, title in
translation), section II.2, equations 1 to 4.

The repository holds `kontrip_sensor` on two kits, sized from one request for a 3.0 V target: sky130A with its 5 V
devices, drawn by Magic, and IHP SG13G2 with its high-voltage devices, drawn by KLayout. The later benches and
views are listed in `signoff/pending`.

## Set-up

```
make        # sizes, draws and signs off the block on both kits
make test   # what CI runs: the sizing against the committed cells, pytest, then the whole sign-off of both kits
```

`make` creates `.venv` with the pinned packages of `requirements.txt` and writes everything it builds into
`build/`. The needed tools are ngspice 45, Magic, Netgen, KLayout, the sky130A and ihp-sg13g2 kits under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

KIT is `sky130` or `sg13g2`.

| target | does |
|---|---|
| `kontrip tables KIT` | sweeps the kit's devices at every corner into the device tables under `build/tables/KIT/` |
| `make cells-KIT` | runs `kontrip size` and rewrites `cells/KIT/` |
| `kontrip compare KIT` | prints the sizing's prediction and noise budget beside the figures of the last sign-off run, corner by corner |
| `kontrip trim KIT` | sizes, draws, extracts and measures the tap ratio, at most three passes, and rewrites `cells/KIT/tap_wiring.toml` |
| `kontrip ratio KIT NETLIST` | prints the fast tap ratio of any netlist of the cell at every corner, `--passive` to move the MIM corner |
| `make layout-sky130` | draws `build/sky130/kontrip_sensor.gds` with Magic |
| `make layout-sg13g2` | draws `build/sg13g2/kontrip_sensor.gds` with KLayout and the kit's SG13_dev PCells |
| `make signoff-KIT` | `signoff run signoff/kontrip_KIT.toml` |
| `kontrip unchanged cells` | compares every file under `cells/` with its copy in git's index (below) |
| `make test` | a check that the committed cells are what the tool writes, pytest, and both sign-offs |
| `make pins` | rewrites `requirements.txt` with the newest release of every package (see Python packages) |

`make test` sizes both kits and then checks that the cells are as committed with `kontrip unchanged`. The netlists
and bench parameters must match line for line. The sizing report's numbers may move by a relative 1e-6, or by
1e-18 in absolute terms near zero, because the device fits and the vector maths follow the host's CPU in their last
bits. The check prints every number that moved with its relative change, and fails on a larger move, a missing or
added key or file, a changed string or netlist line and a file that does not parse.

An ngspice run of the tool that fails names its deck by the title line, quotes ngspice's own error and keeps the
deck and its log under `build/failed/`.

## Ports

| port | direction | function |
|---|---|---|
| VSTORE | in, supply | storage node, monitored and supplying the sensor |
| VREF | in | 1.2 V reference, gates only |
| PUMP_EN | out | high (at VSTORE) below the target, low above it; drives up to 2 pF |
| VSS | ground | |

## Flow

The flow is the same on both kits. KIT below is `sky130` or `sg13g2`.

1. `designs/sensor_3v0.toml` holds the request: the kits, target, reference, hysteresis window, reference
   current, PUMP_EN load, the stack bounds, the highest low-pass corner and the chatter conditions on VSTORE.
2. `kits/KIT.toml` holds device names, each model's W and L range, MIM density, the netlist's units, a few layout
   rules and the `[tables]` sweep. `kontrip tables KIT` runs `kits/KIT_tables.sp` for each table device at each of
   the 15 corners (gmin 1e-15, one thread a run) and keeps ID, gm, gds, gmbs and the gate capacitance over V_GS,
   V_DS and V_SB, per square and per um2 of gate. The tables are keyed by a hash of the kit file, the sweep deck
   and the corner header, and `kontrip size` sweeps them first where they are missing or stale. SG13G2's runs
   load the kit's PSP model through the corner header.
3. `kontrip size designs/sensor_3v0.toml` works from the tables. It solves the block's DC operating point at every
   corner (`kontrip/model.py`), chain by chain and node by node, with M_ref's drain at the mirror diode, M_div's at
   the first inverter's threshold and the tap held by the stack against its junction leakage. For every tap k/N of
   the request it takes equation 4 with V_T and exponent fitted to the tables as the first guess for M_div,
   corrects it at the typical corner and predicts the rising trip at every corner. It takes the tap with the least
   worst error whose stack meets its bounds. The hysteresis unit follows from equation 4 at the falling trip and
   is then centred in the window over the corners by the tables. It is one more unit of M_div, or, where the kit's
   device budget leaves fewer units, a longer chain of the same device. Above the trip a follower from VSTORE
   clamps x at about `clamp_v` and sources the pull-down current beyond I_ref, so M_div stays saturated through
   the trip. A second follower feeds the hysteresis chain below the trip, where its transmission gate to x is
   open, so that chain never changes region either. Both followers take their gate from a bias branch of their
   own, a quarter of the mirror into two diode-connected NMOS. The tool sets the lower diode's fingers from the
   tables so that x sits at `clamp_v` at the typical corner, and refuses a clamp that sources more than 0.1 % of
   I_ref at the first inverter's threshold at any corner. The output inverter's NMOS takes its gate from a follower
   of the first inverter's output, one V_GS lower, whose sink is half of the lower diode's fingers on its node. Just
   under the rising trip the current-limited first inverter leaves its output wherever the balance puts it until the
   hysteresis switch closes the loop, and there the shifted gate keeps the NMOS off instead of conducting against the
   PMOS. The report prints each step, the corrected width and the prediction of rising and falling trip, hysteresis,
   quiescent current and stack current at every corner, and writes `cells/KIT/kontrip_sensor.json`,
   `kontrip_sensor.spice` and `bench_params.spice`. These are generated and committed. Edit the request or the kit,
   never the cells.
4. The tap network is sized from ngspice runs of its parts. Each part (top and bottom MIM, C_lpf, the M_div and
   hysteresis gates, the low-pass devices, the stack and the compensation MOS) is ramped with the tap forced to
   k/N of VSTORE, and its charge gives its share towards VSTORE and towards VSS. The compensation MOS, a PMOS in
   accumulation from VSTORE to the tap, makes the non-MIM parts divide k : (N-k) like the MIMs, so the MIM corner
   moves both sides alike. The bottom MIM then centres the ratio on k/N where the stack is open. `kontrip size`
   prints the parts and, at every corner, their hand sum beside a simulated 1 V/ms ramp of the whole schematic.
5. `kontrip size` then sizes the low-pass and checks the noise (`kontrip/noise.py`).
   - A hand budget gives the input-referred noise at the rising balance at every corner. Its parts are the
     transconductors and the mirror (white noise from 4kT n gamma gm, flicker fitted to lone-device `.noise` runs
     at their bias), the low-pass resistor at 4kTR against C_lpf and the tap in series, and the stack's noise on
     the tap's capacitance.
   - At every corner it sets the hysteresis at the gate of M_div against six sigma of that noise, and against
     the pump ripple after the low-pass plus six sigma of the chatter bench's noise. C_lpf is the least that keeps
     both margins positive at every corner, and no less than the request's highest corner at tt 27 C allows.
   - It runs `benches/noise.sp` on the schematic at every corner and prints the bench beside the budget. The
     largest equivalent white density becomes `noise_density` in `bench_params.spice`, for the chatter bench.
   - It measures the kit's thermal noise of the low-pass device, the hysteresis switch and the output NMOS
     alone, fully on with no drain voltage, against 4kTR. From ngspice's per-device summary at tt 27 C it prints
     the share of vn_in squared of the low-pass resistor, the bench's added current, the switch and both
     inverter NMOS.
6. `kontrip trim KIT` draws and extracts the block, measures the fast ratio on the extracted netlist and writes the
   extracted wiring of the tap network into `cells/KIT/tap_wiring.toml`, which the next sizing reads. It stops once
   the fast ratio, the tap over VSTORE on a ramp from 0 V, holds within 0.5 % at every corner and 0.15 % where the
   stack is open, after three passes at most. At -40 C the stack restores the tap only over seconds, so after VSTORE
   rests at another level a rise follows a smaller ratio and trips late. After a rest at 1.5 V a 10 V/s rise misses
   the confirm rows' 5 mV at tt and sf -40 C, a 1 V/s rise still misses it at sf -40 C, and a rise of 100 V/s or
   faster trips above the trip_rise window at sf -40 C. The file is generated and committed, so `make` from a clean
   clone gives the committed cells.
7. `layout/sky130/kontrip_sensor.tcl` reads the JSON and draws the sky130 block with Magic's device generators.
   `layout/sg13g2/kontrip_sensor.py` reads the same JSON and draws the SG13G2 block in KLayout with the kit's
   SG13_dev PCells (nmosHV, pmosHV, cmim, ntap1, ptap1), each stack PMOS in its own NWell with its tie.
8. `signoff/kontrip_KIT.toml` runs DRC, LVS and extraction, then the dc, confirm, iq, noise, chatter and delay
   benches at every corner on the extracted netlist, the Monte Carlo run and the planted faults of `tests/faults/`.
9. `kontrip compare KIT` reads the last run's `build/signoff/kontrip_KIT/spec/values.csv` and prints the
   predicted rising trip, falling trip, hysteresis, noise and quiescent current beside the measured ones at each
   corner, with the error or ratio of each. The stack current is printed alone, since no bench measures it.

## Benches

| bench | stimulus | prints |
|---|---|---|
| dc | 1.5 V to 2.8 V in 50 mV steps, coarse passes up and down between 2.8 V and 3.3 V, a 0.5 mV pass through each jump, then a hold and ramps from the DC point before each jump | trip_rise, trip_fall, hyst, en_below, pred_err, tap_err, coarse_rise, coarse_fall, and for each direction back, starts, ramp, walk and notes, div_vds_min |
| confirm | the dc bench in a run of its own, then VSTORE from 0 V at 1 V/s to 3.3 V and down to 2.7 V, then from 0 V at 1 V/ms to 3.3 V | dc_rise, dc_fall, d_rise, d_fall, slow_rise, slow_fall, trip_fast, tap_fast, tap_error |
| iq | VSTORE up through the corner's level to the rising trip in 1 mV steps and down to the level in 20 steps, VREF at 1.2 V, each state held 2 ms at the level, then a 10 uV pass through the rising trip and holds of its points under the trip | high_state, i_high, pump_en_high, low_state, i_low, pump_en_low, iq, fine_back, band_back, i_band, band_v, trip_rise |
| noise | `.noise` from 10 Hz to 100 kHz at the rising and the falling balance, x held by a 1 TH choke | vn_in twice, vn_rise, vn_fall, vn_kit, lpf_ratio, r_lpf, vref_rise, vref_fall, x_th, en_10 to en_100k |
| chatter | VSTORE at 1 V/ms from 100 mV under the lower predicted trip to 100 mV over the higher and down to 100 mV under the predicted falling trip, with pump ripple and noise on VSTORE and noise on VREF | edges twice (rising, then falling crossing), edges_rise, edges_fall, v_trip, v_trip_fall, ripple_gate, source_density, ref_density |
| delay | a DC search for both trips in 1 mV steps, then for each direction VSTORE settled 2 ms at 50 mV on the near side and stepped in 100 ns to 50 mV past the trip, then 1 V/ms ramps, up from 0 V and down after 10 ms at 3.3 V | dc_rise, dc_fall, t_rise, edges_rise, early_rise, overdrive_rise, the same for fall, t_delay, ramp_rise, ramp_fall, window |

Every bench loads PUMP_EN with 2 pF.

The dc bench is a signoff command bench, `benches/dc.py`. It runs the passes of `benches/dc.sp` in one ngspice run
and proves each jump with the transient of `benches/dc_hold.sp` in a run of its own. `benches/dc_post.py` reads
every file and prints the figures.

- The low range from 1.5 V gives en_below with 200 Newton iterations a point, because points there fall back to
  gmin stepping at ten times the cost with the default 50 and give the same solution.
- Coarse passes in 10 mV steps find both jumps, from 2.8 V up and from 3.3 V down.
- Each fine pass starts where only one branch exists, the falling pass 5 mV above the coarse rising jump and the
  rising pass 5 mV below the falling pass's jump. It runs in 0.5 mV steps and stops at the first point past its
  jump. It writes every vector of the circuit in binary.
- The hold starts from the last point before the jump through `.nodeset` of the netlist's own nodes (not the
  models' body nodes) and holds VSTORE there for 2 ms. VSTORE then ramps at 1 V/s to 1 mV past the jump and on for
  10 mV more, pausing 1 ms at every 0.5 mV point of the pass. The run stops just after the first PUMP_EN edge.
- The pauses keep the tap's low-pass out of the trip. On a steady 1 V/s ramp it delays the edge by 0.05 to 0.15 mV,
  enough to carry the edge past the next point where the fold lies just under it.
- A hold whose first point is off its DC point (x by more than 1 mV, or PUMP_EN on the other side of VSTORE/2)
  or that gives an edge within its 2 ms rejects its point. The next hold starts a step back along the pass, up to
  10 mV back.
- The trip is the first 0.5 mV point of the pass at or past the ramp's edge. A direction without a jump, with
  every point within 10 mV rejected, or without an edge on its ramps prints the end of its coarse pass, 3.3 V
  rising or 2.8 V falling, which fails its rows.
- back counts the rejected points, starts those rejected for their start, ramp is VSTORE at the ramp's edge and
  walk the 0.5 mV steps past the first ramp's end. notes counts ngspice's fallback notes in the pass, which decide
  nothing.
- div_vds_min is the least V_DS of the top device of the first M_div chain (x less `mdiv1_1`, a net that both
  layouts label) over both coarse passes, which shows at every corner that the clamp keeps M_div saturated.

The confirm bench is a signoff command bench, `benches/confirm.py`. ngspice carries state between analyses of one
run, so it runs the dc bench alone in `dc/`, which gives the dc bench's trips, and then the ramps of
`benches/confirm.sp` in `ramps/`. The slow ramp has a breakpoint every 0.5 mV within 20 mV of each dc trip (of the
coarse jump where the trip failed) and 10 ms steps elsewhere. The confirm rows hold for these ramps from 0 V. After a
rest at another level a ramp misses their 5 mV at tt and sf -40 C (flow step 6). confirm's d_rise and d_fall are the
largest distance of a slow-ramp trip from the dc trip, and a missing crossing prints 3.3 V, which fails its row.
tap_fast is the tap over VSTORE on the fast ramp just before the trip, and tap_error its distance from k/N, which the
project's own row `tap_ratio` holds within 0.5 %.

The noise bench holds x through a 1 TH choke at 0.3 V above the first inverter's threshold (PUMP_EN high) and
0.15 V below it (PUMP_EN low), with VSTORE at the predicted rising and falling trip. The VREF at which the choke
carries no current is the balance, and from 10 Hz up the choke leaves x free. vn_in is `.noise`'s input-referred total at VSTORE over the band, printed for both
balances, and a balance on the wrong side of the inverter prints 1 V. The kit reads a fully-on
`nfet_g5v0d10v5` below 4kTR, so the bench measures a lone copy of the low-pass resistor at the tap's bias
(`kontrip_lpf_replica` from `bench_params.spice`) and adds the missing part as a noise-only current across the
cell's resistor. vn_kit is the rising figure without it, lpf_ratio the kit's density over 4kTR, and en_10 to
en_100k the density at each decade.

The chatter bench (`benches/chatter.sp`, figures by `benches/chatter_post.py`) takes the ramp rate, the ripple,
the noise band and VREF's noise from the chatter rows' conditions, and VSTORE's noise density from
`bench_params.spice`.

- The ripple is 100 mV peak to peak at 500 kHz. Each noise source is a `trrandom` Gaussian held for 0.5 us, which
  gives its density below 1 MHz and repeats with the run's seed (`trnoise` does not).
- An edge is any change of PUMP_EN across half of VSTORE between two time points, so a glitch of one step counts
  twice. A crossing passes with one edge. A crossing without an edge never tripped, and a lone edge that leaves
  PUMP_EN on the wrong level counts as none.
- v_trip and v_trip_fall are the ramp's own level (without ripple and noise) at the first edge of each crossing.
- ripple_gate is the 500 kHz amplitude on gate_div before the trip, fitted by least squares, and source_density and
  ref_density the white densities that the sources gave, read from means over 4 us blocks of their own traces.
  `tests/test_chatter_hand.py` runs the bench on the schematic at tt 27 C and holds all three within 20 % of the
  hand figures (the sizing report's ripple after the low-pass, `noise_density` and VREF's 2 uV/sqrt(Hz)).
- The transient uses KLU, reltol 1e-3 and 200 ns steps, ten a ripple period.

The iq bench is a signoff command bench, `benches/iq.py`. It runs the passes of `benches/iq.sp`, the fine pass of
`benches/iq_fine.sp` and the holds of `benches/iq_hold.sp`, each in a run of its own, and `benches/iq_post.py` reads
every file and prints the figures. The current of a state is what VSTORE and VREF deliver together.

- The rising pass starts 100 mV under both predicted trips and steps 1 mV up through the level to its first point
  past the jump. The falling pass comes down from 100 mV over both predicted trips to the level in 20 steps.
- A state whose pass reaches the level on that state's side is held there for 2 ms from the pass's DC point,
  through `.nodeset` of the netlist's own nodes, and i_high or i_low is its current at the end of the hold. A hold with
  an edge shows the state absent, and so does a high point that does not hold where the level lies between the band's
  held point and trip_rise (below).
- A state whose pass does not reach the level on its side is absent only where the fine pass puts the rising trip on
  the same side of the level, since a pass can land on the other branch early.
- iq is the larger current of the states present. A hold that starts off its DC point (x by more than 1 mV, or
  PUMP_EN on the other side of VSTORE/2), a current that moves by more than 1 % and 1 nA in the hold's second
  millisecond, or an absence that the fine pass does not confirm leaves iq at 1 mA, a failing value.
- The fine pass starts from the DC point 1 mV under the rising pass's last high point and steps 10 uV to 1 mV past its
  first low point, which is trip_rise. A first point off its DC point sends it 1 mV further back, up to 5 mV.
- i_band is the current of the held high state nearest under trip_rise, within 1 mV. Along the high branch the
  current grows towards the fold, so that state draws the most of the band. Near its jump a DC pass can follow the
  middle branch, whose points do not hold, so the fine pass's points are held from its last high point back, 1, 2, 4
  and more points until one holds with its DC point's current within 5 %, and then by halving to the nearest that
  does. band_v is that point and band_back its distance in steps. A band without a held point prints 1 mA.
- The project's own row `quiescent_band` holds i_band to the quiescent row's 2 uA at every corner, which bounds the
  high state at 3.0 V wherever the rising trip lies above it.

`tests/test_iq_hand.py` runs the bench on the schematic at tt 27 C, holds iq within 20 % of the sizing report's sum
of branch currents, and holds i_band within 5 % of a plain DC pass at band_v and trip_rise within 200 uV of that
pass's crossing.

The delay bench (`benches/delay.sp`, figures by `benches/delay_post.py`) measures each delay from VSTORE passing the
trip in the middle of its step to PUMP_EN crossing half of VSTORE. t_delay is the larger of the two. No edge within
200 us of the step, or an edge during the settling, prints 200 us, a failing value. ramp_rise and ramp_fall are
VSTORE at the first PUMP_EN edge of each ramp, and window their difference. The ramps carry a PWL corner every 5 us
from the search's range on, which bounds the time step there and lets the rest of each ramp take long steps.
`doc/runs/delay_hand.py KIT` sets the steps at tt 27 C against the slew of x on the extracted netlist of the last
sign-off run.

`signoff/kontrip_sky130_crossings.toml` runs the dc and confirm benches by hand at the corners that the
specification does not pair (slow transistors with low MIM, fast with high).

## Python packages

The project imports numpy, scipy, pandas, jinja2 and spicelib, with pytest for its tests. All are served by PyPI
under these names. `requirements.txt` pins each of them, pip and setuptools and everything they pull in to one
version for Python 3.11. `make venv` installs exactly that file without resolving further dependencies, runs `pip
check`, which fails where a pinned package needs one that is not pinned, and then installs kontrip itself in
editable mode with the pinned setuptools.

To move the pins, run `make pins`, which installs the newest releases in `build/pins/` and writes them over
`requirements.txt`, then `make test`. A new numpy or scipy can move the report's last bits, which the check above
allows, or its netlists, which it does not. In that case commit the cells that `make cells-KIT` writes with the pins.

During the editable install setuptools prints a note, "Please be careful with folders in your working directory
with the same name as your package". It prints this at every editable install of a package that sits at the top of
its repository. Here that folder is the package itself, which the install is meant to import, so the note stays.
