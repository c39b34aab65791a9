Design review of kontrip_sensor
===============================

This table follows the plan's review (findings R1 to R8), the second review of the plan (cases S1 to S4), what we
found while building the blocks (B1 to B26), the review of the first block (F1 to F4), the review of the tap
network, tables, SG13G2 and noise landings (F5 to F7), the third review of the plan (T1 to T5), the
review of the continuation, chatter and clamp landings (F8 and F9) and the fourth review of the plan (U1 to U5).
Each row names the failing case, its severity, the fix or the reason for none, the test or run that covers it,
and its status today. A figure names the run that made it.

Runs named below:

- *dc schematic run*: ``signoff sim signoff/kontrip_sky130.toml dc --schematic --samples 0`` on the netlist of the
  first commit, all 15 corners.
- *first sign-off run*: ``make signoff-sky130`` on the first commit (stack fingers of 5 um, mirror of 10 um),
  extracted netlist. It took 9.7 minutes of wall time and 54 core-minutes on 8 cores.
- *second sign-off run*: ``make signoff-sky130`` with the stack and mirror of B6, extracted netlist, results in
  ``build/signoff/kontrip_sky130/report.json``.
- *ratio run before*: ``kontrip ratio sky130`` on the extracted netlist of commit 2cbc435, the block before the
  tap network was trimmed.
- *trim run*: ``kontrip trim sky130`` on commit 13115ce. Its second pass held and its output is what the
  ``tap_wiring.toml`` of that commit sized.
- *ratio run after*: ``kontrip ratio sky130`` on the netlist that the trim run extracted, also with
  ``--passive high`` and ``--passive low``.
- *confirm run*: ``signoff sim signoff/kontrip_sky130.toml confirm --samples 0`` on the extracted netlist of the
  trimmed block, all 15 corners.
- *crossings run*: ``signoff sim signoff/kontrip_sky130_crossings.toml confirm --samples 0`` and the same for
  ``dc``, on that netlist, at ss -40 C and sf -40 C with low MIM and ff 85 C with high MIM, with the bench of
  B9.
- *100 kHz table run*: ``signoff run signoff/kontrip_sky130.toml`` on the first sizing from the device tables,
  with ``lpf_corner_hz`` still at 100 kHz (not kept), extracted netlist.
- *table sign-off run*: ``signoff run signoff/kontrip_sky130.toml`` on the block sized from the device tables with
  the low-pass corner of B10, extracted netlist, all 15 corners.
- *compare run*: ``kontrip compare sky130`` on the figures of the table sign-off run.
- *first SG13G2 sizing*: ``kontrip size designs/sensor_3v0.toml --kit sg13g2`` with every unit of M_div one
  hysteresis step, before the device budget of B12 (not kept).
- *SG13G2 schematic runs*: ``signoff sim signoff/kontrip_sg13g2.toml dc --schematic --samples 0`` and the same
  for ``confirm``, on the SG13G2 cells of B12 with the twelve-finger stack of B14, all 15 corners.
- *SG13G2 sign-off run*: ``signoff run signoff/kontrip_sg13g2.toml -j 8`` on the drawn and trimmed SG13G2 block
  with the stack of B14, extracted netlist. It took 10.5 minutes and 51 core-minutes on 8 cores.
- *noise sizing run*: ``kontrip size designs/sensor_3v0.toml`` on the cells committed with the noise bench, both
  kits. It gives the hand budget, the margins, the lone-device checks, the noise bench on the schematic at every
  corner and ngspice's per-device summary at tt 27 C, all in ``cells/KIT/kontrip_sensor.json``.
- *noise sign-off runs*: ``signoff run signoff/kontrip_KIT.toml -j 8`` on the cells of commit d4fb084, whose
  noise bench swept VREF in 1 mV steps (10 mV since, which moves vn_in by under 0.02 % at tt 27 C on the
  schematic), extracted netlist, all 15 corners, and ``kontrip compare KIT`` on their figures.
- *lone-device probes*: decks in a scratch folder (not kept), one ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5`` of
  0.42 um width with no drain voltage, its ngspice density at 100 Hz against 4kT/gds at tt 27 C.
- *old-bench runs*: ``signoff sim signoff/kontrip_KIT.toml dc confirm --samples 0 -j 4`` with the dc and confirm
  benches of commit c41352c, on the extracted netlists of the committed cells, all 15 corners, both kits at once
  on 8 cores.
- *continuation sign-off runs*: ``signoff run signoff/kontrip_KIT.toml -j 4`` in the work tree that became commit
  4e16f81, with its benches and cells, both kits at once on 8 cores. The hyst_swap patch of that tree did not
  apply. ``signoff run signoff/kontrip_sky130.toml --only faults -j 6`` with the refreshed patch of the commit is
  the *faults run*.
- *grid-offset probe*: scripts in a scratch folder (not kept) that ran ngspice through libngspice on the decks of
  the old-bench runs at sky130 tt 27 C, ss -40 C and sf -40 C, SG13G2 tt 27 C, ss -40 C and fs -40 C and one
  sky130 Monte Carlo sample. They ran fine passes from ten start points 0.05 mV apart in each direction and took
  the fallback notes that ngspice printed before each point through its output callback, so each note has its
  sweep value.
- *chatter timing runs*: ``signoff sim signoff/kontrip_KIT.toml chatter --corner C --samples 0`` at tt 27 C and
  ss -40 C on both extracted netlists, one or two runs at once on 8 cores, and ngspice run by hand on copies of the
  SG13G2 tt 27 C run's deck in a scratch folder (not kept), four at once, with one setting changed in each.
- *chatter runs*: ``signoff sim signoff/kontrip_KIT.toml chatter -j 8`` with the committed bench, all 75 runs of
  each kit, one kit after the other on 8 cores.
- *chatter sign-off runs*: ``make signoff-KIT SIGNOFF_JOBS=4`` in the work tree that became commit e460e3a, both
  kits at once on 8 cores. sky130 took 10.0 minutes and 31 core-minutes, SG13G2 11.8 minutes and 39.
- *no_lpf faults run*: ``signoff run signoff/kontrip_sky130.toml --only faults -j 8`` with the committed patch. We
  stopped it after the fault runs, while it ran the whole specification again on the clean tree with one job.
- *linear-gate runs*: ``benches/confirm.py`` run by hand (a scratch harness with signoff's corner headers, not
  kept) at sky130 ss -40 C and sf -40 C on the two decks that ``doc/runs/linear_gate.py`` writes from the cell and
  ``tap_wiring.toml`` of commit c816014. The wired deck is the cell with its extracted wiring, the linear deck
  the same with the M_div and hysteresis gates on an ideal copy of gate_div and their gate capacitance as one
  linear capacitor, 0.891 pF at ss -40 C and 0.893 pF at sf -40 C from an ``.op`` 2 mV above the falling trip.
- *clamp trial runs*: the same harness on the extracted sky130 netlist of commit c816014 with the clamp, its bias
  branch and one way of steering the hysteresis current added as netlist lines, at ss -40 C and sf -40 C.
- *first clamp sign-off runs*: ``make signoff-KIT SIGNOFF_JOBS=4`` with the clamp, the follower on the
  hysteresis chain and the NMOS hysteresis switch alone, after ``kontrip trim`` on both kits, both kits at once on
  8 cores.
- *gate trial runs*: the harness on the sky130 extracted netlist of the first clamp sign-off runs with a PMOS
  added across the hysteresis switch, at ss -40 C, sf -40 C, fs 27 C and fs 85 C, and the SG13G2 tt -40 C ramps
  deck of those runs by hand, as it was, with that PMOS and without the follower on the hysteresis chain.
- *fs 27 C branch runs*: on the same sky130 netlist at fs 27 C, a falling ramp from 2.975 V to 2.935 V at 0.1, 1
  and 10 V/s after an operating point at 3.3 V, and a DC sweep down from 3.3 V in 0.05 mV steps.
- *clamp operating points*: ngspice by hand on the schematics of the first clamp sizing (single wide fingers on
  sky130, not kept) and of commit c816014, at ss -40 C, tt 27 C and ff 85 C on both kits. Each point comes from a
  continuation sweep into its state. The delays step VSTORE from 50 mV before each predicted trip to 50 mV past
  it in 1 us.
- *adversarial runs*: a helper with only the requirements, the change and a copy of the first clamp sizing (NMOS
  hysteresis switch, 1/8 hysteresis unit) ran the project's benches on the schematics of both kits at all 15
  corners, alone and with the extracted wiring of ``tap_wiring.toml`` as lumped capacitors, Monte Carlo dc runs
  at tt 27 C and tt -40 C, and its own decks for start-up, low VSTORE, VREF late or absent, fast steps and
  ratings, each also on the cell without the clamp.
- *gate sign-off runs*: as the first clamp sign-off runs, with the transmission gate.
- *clamp sign-off runs*: ``make signoff-KIT SIGNOFF_JOBS=4`` on the work tree that became the commit of the
  clamp, after ``kontrip trim`` on both kits (one pass each), both kits at once on 8 cores. sky130 took 13.1
  minutes and 42 core-minutes, SG13G2 11.4 minutes and 35.
- *clamp CI run*: ``.ci/run`` on a clean clone of commit e288e1b with an empty HOME on 8 cores, the chatter ramp
  starting under the lower trip. It took 20.1 minutes and 90.6 core-minutes.
- *clamp crossings run*: ``signoff sim signoff/kontrip_sky130_crossings.toml confirm dc --samples 0`` on the
  netlist of the clamp sign-off runs.
- *kernel runs*: ``kontrip size designs/sensor_3v0.toml --kit KIT`` for both kits on commit b735d89, on an AMD
  EPYC host without AVX-512, where numpy's OpenBLAS takes its Haswell kernels. One run as usual and one each with
  ``OPENBLAS_CORETYPE=Sandybridge`` and ``OPENBLAS_CORETYPE=Nehalem``, each into a folder of its own. The cells of
  each run were copied over the committed ones and checked with ``kontrip unchanged cells``.
- *pins CI run*: ``.ci/run`` on a clean clone of commit b735d89 with an empty HOME, pinned to 2 cores of the host
  of the kernel runs. Both sign-offs end SIGNOFF OPEN with every failure in ``signoff/pending``.
- *last-bit probe*: a scratch script (not kept) that sized both kits on commit b735d89 with every geometric
  interpolation of the device tables multiplied at random by 1 - 2.2e-16, 1 or 1 + 2.2e-16, as another host's
  vector maths may round, with seeds 1, 2 and 3, and compared each output with the committed cells by the
  comparison of ``kontrip unchanged``.
- *hold harness runs*: the dc bench of commit 3db0d88 before it was committed, run by a scratch harness with
  signoff's corner headers on the extracted netlists (not kept), at all 15 corners of both kits, first with the
  plan's rule that a rejected hold fails the bench and then with the step back of B20.
- *old dc runs*: ``signoff sim signoff/kontrip_KIT.toml dc --samples 0 -j 3 --out FOLDER`` and the same with
  ``--corner tt_27 --samples 100``, in a work tree of commit b0c2c9b with the layouts drawn at commit 3db0d88
  (the same cells), both kits at once on six cores. The samples take signoff's own seed, as CI's do.
- *steady-ramp sign-off runs*: ``make signoff-KIT SIGNOFF_JOBS=3`` on commit 3db0d88, both kits at once, each
  pinned to three cores of an 8-core host while the steady-ramp CI run had the other two.
- *steady-ramp CI run*: ``.ci/run`` on a clean clone of commit 3db0d88 with an empty HOME, pinned to 2 cores.
- *lag runs*: copies of hold decks of the steady-ramp sign-off runs, run by hand at ten corners and directions
  with the ramp at 0.1 V/s instead of 1 V/s, and with pauses of 0.5, 1 and 2 ms at every grid point.
- *pause sign-off runs* and *pause CI run*: the same as the steady-ramp runs, on commit 2690011.
- *review CI run*: ``.ci/run`` on a clean clone of commit 7064d38 with an empty HOME, pinned to 2 cores, with
  nothing else running on the host's other cores.
- *grid-step CI run*: the same on commit 03374b3.
- *schematic iq runs*: ``signoff sim signoff/kontrip_KIT.toml iq --schematic -j 4`` on the committed cells,
  before the sizing counted the first inverter's current (B23).
- *iq and delay sign-off runs*: ``make signoff-KIT SIGNOFF_JOBS=3`` in the work tree that became commit 3349f14,
  both kits at once, each pinned to three cores, with the delay bench's ramps on a 2 us grid.
- *delay runs*: ``signoff sim signoff/kontrip_KIT.toml delay -j 3`` with the bench of commit 3349f14 (a 5 us grid)
  on the extracted netlists of the iq and delay sign-off runs.
- *step probes*: copies of the delay decks of those runs at tt 27 C, ff 85 C and ss -40 C on both kits, run by
  hand in a scratch folder (not kept) with other time steps, grids and settling times.
- *delay hand runs*: ``doc/runs/delay_hand.py KIT`` on the iq and delay sign-off runs.
- *iq CI run*: ``.ci/run`` on a clean clone of commit 3349f14 with an empty HOME, pinned to 2 cores.
- *band CI run*: ``.ci/run`` on a clean clone of commit e2b3ead with an empty HOME, pinned to 2 cores.
- *band sign-off runs*: ``signoff run signoff/kontrip_KIT.toml -j 4`` on the work tree that became the commit of
  B25, both kits at once on 8 cores.
- *final iq runs*: ``signoff sim signoff/kontrip_KIT.toml iq -j 3`` with the bench whose holds integrate with Gear,
  on the block of the band sign-off runs, all 15 corners.
- *fall-band probe*: ngspice by hand (scratch decks, not kept) on the extracted netlists of the band sign-off runs at
  all 15 corners, a DC pass in 10 uV steps from 3.1 V down through the falling trip with the current of VSTORE and
  VREF at each point.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run, status
   * - R1
     - At ss and sf -40 C the stack carries a few pA, and the default gmin of 1e-12 S and the low-pass resistor's
       junctions pull the tap, so the trip moves by 100 to 300 mV.
     - high
     - gmin = 1e-15 S in ``[spice] options``. The tool bounds the stack between 20 times the tap leakage at the
       slowest corner and 0.5 uA at the fastest, and the low-pass resistor is one device. The stack fingers are
       0.5 um long, the length with the best slow-to-fast current ratio of the probed sizes, and the tool takes as
       many 10 um fingers as the fast bound allows (two). The netlist carries AD, AS,
       PD and PS (B3).
     - Covered here by ``tap_err`` at ss_m40 and sf_m40 on the extracted netlist (second sign-off run). The table
       test in ``tests/test_tables.py`` runs one stack finger at ss -40 C, V_SG = V_SD = 0.6 V. It carries
       1.8074 pA at gmin 1e-15 (the table agrees to the fifth digit) and 1.8068 pA at 1e-18, and the default gmin
       of 1e-12 makes it 2.4068 pA. The table model solves the stack with the tap's junction leakage drawn from
       it, so the predicted tap carries the real tap loads.
   * - R2
     - The capacitive divider ignored C_lpf and the tap's gate, well and wiring capacitance, so a 1 V/s ramp
       tripped late and a 1 V/ms ramp at ss -40 C never tripped.
     - high
     - The ratio is measured, not estimated (F1). The tool simulates each part of the tap network, sizes the
       compensation MOS and the bottom MIM from them (B8), and trims after extraction.
     - Covered here. The ``tap_ratio`` row holds the extracted fast ratio within 0.5 % of k/N at every corner, and
       ``tests/test_tapnet.py`` holds the hand sum within 0.1 % of the simulated schematic where the stack is open.
       confirm_fall holds at every corner since the clamp (F1, T1).
   * - R3
     - At k/N = 2/5 equation 4 is 1, so a swap of its terms cannot move the rising trip.
     - high
     - The tool sizes the hysteresis with equation 4 at the falling trip and refuses a negative unit. eq4_swap is a
       ``command`` fault whose ``says`` is the refusal.
     - Covered here: eq4_swap in the faults check of both sign-off runs, and
       ``tests/test_sizing.py`` with a swapped equation.
   * - R4
     - A quarter of M_div moves the trip to 3.7 V or more, beyond the sweep and the device rating.
     - high
     - M_div is built from 4n units and the fault divides the unit count. The sweep stops at 3.3 V and reports its
       end when it finds no crossing. The kit file holds each model's W and L range and the tool refuses sizes
       outside it.
     - Covered here: div_w_quarter in the faults check of both sign-off runs, and the no-crossing cases of
       ``tests/test_dc_post.py``.
   * - R5
     - From VSTORE = 0 V the logic reads PUMP_EN as low and never starts the pump.
     - high
     - The plan's seen-high latch. S1 and S2 show that this latch is unsafe, so the closed loop will use a
       low-VSTORE override instead.
     - Not built (``kontrip:closed-loop``).
   * - R6
     - The plan's CI budget of 200 core-minutes does not fit 60 minutes on 2 cores.
     - high
     - Budget of 100 core-minutes, printed with the wall time at the end of ``.ci/run``.
     - Covered here: ``.ci/run`` prints both. A clean clone of commit c48c31d took 5.5 minutes and 28.5
       core-minutes on an 8-core machine. With the confirm bench, a clean clone of commit 470c795 took 14.1
       minutes and 72.0 core-minutes there, while other simulations shared the machine. A clean clone of
       commit 4e16f81 with an empty HOME, ``.ci/run`` pinned to 2 cores with taskset, took 33.2 minutes and 62.6
       core-minutes (T3). With the chatter bench and the no_lpf faults, the same for commit e460e3a took 39.1
       minutes and 72.0 core-minutes, and with the clamp, commit 585c5e8 took 45.3 minutes and 82.7. With the
       holds of F9, commit 2690011 took 42.8 minutes and 79.1 core-minutes (pause CI run).
   * - R7
     - The dc bench costs most of the budget.
     - medium
     - Coarse passes and fine passes through each jump only (T4), 100 Monte Carlo samples at tt 27 C,
       ``minutes`` on the bench. The low range from 1.5 V takes 50 mV steps with 200 Newton iterations a point.
     - Run here, unmet: the first figure was 28.2 core-minutes for 101 runs (``signoff sim
       signoff/kontrip_sky130.toml dc --corner tt_27 --samples 100 -j 2`` on the bench of the first block),
       against 10, most of it in points under 1.8 V that fell back to gmin stepping. In the continuation sign-off
       runs the 101 tt 27 C runs took about 15.2 wall minutes on sky130 and 12.9 on SG13G2, eight runs at once on
       8 cores. Met with F9's bench, whose 115 runs a kit took 8.3 and 9.1 core-minutes in the pause sign-off
       runs.
   * - R8
     - The chatter deck took 300 s a run at ss -40 C.
     - high
     - Time the chatter bench on the extracted netlist at every corner before adopting it. The bench runs KLU,
       reltol 1e-3 and 200 ns steps, which leave its figures unchanged (*Chatter bench*).
     - Met. In the chatter sign-off runs the 21 runs at ss -40 C took at most 5.4 s on sky130 and 9.0 s on
       SG13G2, none voided, and no run of the 75 a kit took over 9 s.

Second review of the plan
-------------------------

Each case was read against the plan. Every one of them holds for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run, status
   * - S1
     - A logic reset while VSTORE sits between the trips leaves PUMP_EN low, the seen-high latch runs the pump, and
       VSTORE climbs past the 3.3 V rating.
     - high
     - Force the pump on only while a second bridge reads VSTORE below about 1.8 V, and obey PUMP_EN above it.
     - Not built. The rule stands in ``kontrip:closed-loop``, with a closed-loop start at 2.98 V and PUMP_EN low.
   * - S2
     - A dip of VSTORE to 1.0 V after the first trip makes the bridge read a valid high as low, and the pump stops
       for good.
     - high
     - Keep the low-VSTORE override active at all times, above the bridge threshold divided by 0.9.
     - Not built. The rule stands in ``kontrip:closed-loop``, with a dip to 1.0 V after the first trip.
   * - S3
     - A current-limited PUMP_EN driver moves too slowly into a user's load, and pump ripple makes the receiver
       switch several times in one crossing.
     - high
     - Only the first inverter is current-limited. The PUMP_EN driver is a plain inverter, the port table states a
       2 pF maximum load and the dc bench carries it.
     - Fixed in the block. ``doc/runs/pump_en_edge.sp`` (tt 27 C, schematic, 2 pF) gives a PUMP_EN fall from
       2.4 V to 0.6 V of 15 ns with the plain driver and 24 us with a driver limited from the mirror, written from
       the generated cell by ``doc/runs/limited_driver.py``. The chatter,
       delay and closed-loop benches must carry the load too (``kontrip:pump-en-load``).
   * - S4
     - The iq bench reaches 3.0 V from both sides, but a rising trip just under 3.0 V puts both operating points in
       the PUMP_EN low state. The dc schematic run gives rising trips of 2.991 to 3.000 V, so this happens at most
       corners here.
     - medium
     - VREF stays at 1.2 V. Each state is held at the level from its own side, and a state that does not exist
       there is absent where the fine pass through the rising trip puts the trip on the same side. iq then comes from
       the other state, and an absence that the fine pass does not confirm prints the failing value.
     - Met, see *Quiescent current and decision delay*. Tests: ``tests/test_iq_post.py`` (each state absent, an
       absence the fine pass does not confirm), ``tests/test_iq.py``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run, status
   * - B1
     - ngspice 45 does not hold the PUMP_EN-low branch in a falling DC sweep. It restarts points near the rising
       trip from junction guesses, so the falling sweep flips back at the rising trip. The second sign-off run's
       tt_27 deck without the nodeset gives 2.99525 V both ways and no hysteresis, against 58.5 mV with it.
     - high
     - The dc bench sets a nodeset on ``x`` to the side that each sweep comes from, changed by ``alterparam``
       and ``reset`` between the sweeps. A nodeset only picks the starting basin, and the solution is still the
       circuit's own.
     - Covered here: the hysteresis row at every corner, and the hyst_swap fault.
   * - B2
     - At the default reltol of 1e-3 the DC sweep lets the pA-level stack nodes drift. In the dc schematic run at
       sf_m40 the tap read 3.7 mV low at 2.8 V and the rising trip 3 mV high. The same deck at reltol 1e-4 gives
       0.33 mV, and 1e-5 and 1e-6 agree with it.
     - medium
     - reltol = 1e-4 in ``[spice] options``. It costs nothing at tt 27 C and triples the run time at sf -40 C.
     - Covered here by ``tap_err`` in both sign-off runs.
   * - B3
     - With AD and AS left at zero in the schematic, the low-pass resistor's junctions drew 11 fA each at sf -40 C,
       ten times their value with real diffusion areas.
     - medium
     - The netlist writes AD, AS, PD and PS from the kit's diffusion length.
     - Covered by ``tests/test_render.py``.
   * - B4
     - A hysteresis device narrower than the M_div units falls in another width bin of the model and tracks the
       corners differently. A schematic run of a hand-written sizing, not kept, with a 0.6 um hysteresis device
       beside 1.22 um units gave 31 to 75 mV, against 33 to 73 mV with one equal unit.
     - medium
     - The hysteresis unit is one unit of M_div, and equation 4 at the falling trip sets n in the 4n units
       (n = 2 here).
     - Covered here by the hysteresis row at all 15 corners.
   * - B5
     - Within the 2 uA budget, a single 20 um device per unit leaves the hysteresis unit under the least width of
       the model.
     - medium
     - Each unit is a chain of long devices in series. The tool takes the shortest chain whose unit width is legal
       (four devices here).
     - Covered by ``tests/test_sizing.py``.
   * - B6
     - Stack fingers of 5 um by 0.5 um and a mirror of 10 um by 10 um gave a rising-trip sigma of 19.0 mV over 100
       samples (first sign-off run). By the kit's mismatch model the stack's V_T spread alone gives 14.7 mV at
       VSTORE.
     - high
     - The tool takes as many stack fingers as the fast bound allows, now two of 10 um, and the mirror devices are
       20 um by 20 um.
     - Covered here: trip_sigma of 12.3 mV in the second sign-off run.
   * - B7
     - At the cold corners some DC points converge only through ngspice's transient operating point, which signoff
       flags because a node could be left unsettled.
     - low
     - None yet. At ss_m40 a rerun with iteration limits raised (itl1 500, itl2 200) halved the fallbacks (33 to 16)
       and gave the same figures to the last digit, so the figures stand.
     - The rerun of the first sign-off run's ss_m40 deck. Listed as ``kontrip:dc-op-fallback`` until F9, whose
       bench counts the notes and lets a hold decide each jump. The fallback steps
       time-dependent sources too, so the confirm bench holds its ramps flat at 0 V until their transient. With the
       ramps in place from the start, the fallback points of the dc sweep in that bench read VSTORE 1.5 V too high
       at ss_m40, sf_m40 and tt_m40.
   * - B9
     - The slow ramp of the confirm bench tripped 6.8 mV later at sf -40 C when it ran after the dc sweeps in the
       same ngspice session (3.0073 V against 3.0006 V). A copy of the deck without the sweeps and one with the
       ramps first both gave 3.0006 V. The cause inside ngspice is not found.
     - medium
     - The confirm bench runs its two ramps first and the dc sweeps after them.
     - Covered here by the confirm run, where confirm_rise holds at all 15 corners (3.3 mV at sf -40 C).
   * - B8
     - Once the bottom MIM alone trims the ratio, the MIM corner moves it, because the non-MIM parts (the M_div
       gates and most of the wiring) sit at the bottom. A copy of the extracted netlist of commit 2cbc435 with the
       bottom MIM trimmed to 25.86 um and no compensation gave +0.72 % at ss -40 C with high MIM and -0.92 % with
       low MIM (``kontrip ratio --passive``), against 0.5 % allowed.
     - high
     - A change of the tap network, recorded here with the runs that chose it. A PMOS in accumulation, gate on VSTORE
       and source, drain and well on the tap, is sized so that the non-MIM parts divide k : (N-k) like the MIMs. In
       accumulation its charge barely depends on V_T, and at sf and fs it moves with the NMOS gates of M_div. On
       hand-edited copies of the same netlist (not kept), an NMOS in inversion tracked the MIM corner as well but
       moved the ratio by 0.35 % between ss and sf -40 C. An inverted PMOS was left after single-device charge runs
       showed its charge moving against the M_div gates at sf and fs. Its well and diffusions sit at the tap
       potential, so it adds no junction leakage to the tap (R1).
     - Covered here. The ratio run after gives -0.010 % (high MIM) and +0.028 % (low MIM) at ss -40 C, and
       ``tests/test_sizing.py`` holds the non-MIM parts at k : (N-k) within 5 %.
   * - B10
     - The square law put the low-pass resistor at 634 kOhm, and the tables give 786 kOhm at tt 27 C, so the first
       block's corner was 81 kHz, not the requested 100 kHz. Sized for 100 kHz from the tables, every MIM shrank by
       about a tenth and the block to 9,287 um2, and confirm_fall at sf -40 C went from 10.1 mV to 12.0 mV (100 kHz
       table run).
     - medium
     - The request asks for 80 kHz, the corner the first block had, which keeps its tap network.
     - Covered here. The table sign-off run gives confirm_fall of 10.0 mV at sf -40 C and 10,335 um2.
   * - B11
     - With the table sizes a MIM's supply drop landed on the right supply bus 0.355 um below one of the bus's via1
       pads, and the two pads left a neck 0.01 um high, which both DRC decks flag as metal2 spacing (100 kHz table
       run).
     - low
     - The met2 buses are drawn as wide as a via1 pad.
     - Covered here by drc in the table sign-off run.
   * - B12
     - On SG13G2 one square of the high-voltage NMOS carries 16.6 uA at V_GS = 1.2 V and tt 27 C, against 7.2 uA
       on sky130, and no gate is longer than 10 um. At the requested 0.3 uA the window asks for n = 3, so each of
       the 12 units is a chain of 21 devices of 0.31 um by 10 um. The first SG13G2 sizing had 525 transconductor
       devices, and its 1 V/ms ratio runs of the schematic took minutes per corner, too slow for the benches and
       CI.
     - high
     - A change of the transconductors, recorded here. Each kit gives a device budget for one side of the
       comparison (60 on SG13G2, 200 on sky130). Where 4n units would pass it, the tool takes fewer units, and
       the hysteresis unit becomes a longer chain of the same device (same width, same length per gate), whose
       length the tables pick for the share that centres the window. Both M_div and the hysteresis chain stay
       built from one device, so no other width or bin enters (B4). SG13G2 gets 4 units of 7 and a hysteresis
       chain of 24, 103 devices in all. sky130 keeps 8 units of 4 with one unit for hysteresis.
     - Covered by ``tests/test_sg13g2.py`` (budget just past and at 32 on sky130, the chain the nearest share).
       The SG13G2 sign-off run gives trip_rise of 3.0038 to 3.0053 V, hysteresis of 40.0 to 58.0 mV, a trip
       sigma of 7.1 mV and trip_predicted of 0.5 mV.
   * - B13
     - One low-pass device of 0.3 um by 10 um gives 300 kOhm on SG13G2, so C_lpf at 80 kHz came out 6.6 pF, and
       the MIMs 22,000 um2 (first SG13G2 sizing).
     - medium
     - The kit sets the number of low-pass devices, one on sky130 and three on SG13G2 (0.9 MOhm, 2.2 pF). On
       SG13G2 the stack carries 0.42 nA at ss -40 C, far above the leakage of the six junctions on the tap at the
       kit's figure.
     - Covered here by the stack bounds of ``kontrip size``.
   * - B14
     - The first drawn SG13G2 block had stack devices of twelve 1 um fingers, which extraction lists as twelve
       devices each. Below about 2 V at ss and fs -40 C nearly every DC point then fell back to gmin stepping and
       the transient operating point, and the dc and confirm benches ran past their time limits there. On copies
       of the extracted ss -40 C deck (not kept), a sweep from 1.5 V to 2.0 V took 72 s on the schematic and more
       than 300 s extracted, with or without the wiring capacitors, the layout's junction areas or
       ``pre_layout``, and 56 s once the five stack devices were put back as one device each.
     - medium
     - One finger of 10 um by 4 um for each stack device on SG13G2, which still meets both stack bounds.
     - Covered here. In the SG13G2 sign-off run the dc bench at ss -40 C takes about 3 minutes.
   * - B15
     - After the falling trip the dc and confirm benches kept the nodeset of ``x`` at the PUMP_EN-low side down to
       1.5 V, although only the PUMP_EN-high branch is left below 2.85 V. Points that fall back to gmin or source
       stepping start from that nodeset, so they started on the wrong side.
     - low
     - The nodeset goes back to the PUMP_EN-high side, with a reset, before the sweep from 2.85 V to 1.5 V. A
       falling trip below 2.85 V still leaves no crossing in the falling sweeps and fails the hysteresis row.
     - Covered by the hysteresis row of both sign-off runs and the hyst_swap fault.
   * - B16
     - The plan's noise bench holds x at balance with an ideal servo. Our first bench servoed VSTORE, searching
       50 mV around the predicted trip, and ``kontrip size`` runs the bench on the schematic. Under the
       div_w_quarter fault the block trips above 3.3 V, the search found no balance, the sizing stopped and the
       fault's build failed, which the faults check counts as no catch.
     - low
     - A 1 TH choke holds x at DC and leaves it free from 10 Hz up. VSTORE sits at the predicted rising (falling)
       trip and the bench sweeps VREF from 0.6 to 1.8 V to the point where the choke carries no current. x is held
       0.3 V above the first inverter's threshold for the rising balance and 0.15 V below it for the falling one,
       and a balance on the wrong side of the inverter prints 1 V. Near the prediction VREF moves by a fraction of
       the trip error.
     - Covered by the noise row of both noise sign-off runs and the div_w_quarter fault. The noise row holds at
       every corner after extraction, at most 0.379 mV (fs 85 C) on sky130 and 0.549 mV (ss 85 C) on SG13G2. At
       tt 27 C the hand budget gives 274.1 and 354.6 uV against 256.1 and 385.4 uV from the bench, 1.070 and 0.920
       of it. Over the corners the ratio lies between 0.992 and 1.101 on sky130 and 0.868 and 0.951 on SG13G2.
       In the noise sizing run the balance sits at a VREF of 1.1906 to 1.2075 V on sky130 and 1.1962 to 1.2025 V
       on SG13G2, and under the fault at 0.988 V at tt 27 C (1 mV steps).
   * - B17
     - The request fixed the low-pass corner, so nothing tied C_lpf to the noise and the pump ripple that the
       hysteresis has to ride out.
     - medium
     - The hysteresis at the gate of M_div must clear six sigma of the noise there, and the ripple of the chatter
       conditions (100 mV peak to peak at 500 kHz) after the low-pass plus six sigma of the chatter bench's noise,
       at every corner. The tool takes the least C_lpf that holds both, and no less than the request's
       ``lpf_corner_max_hz`` of 80 kHz at tt 27 C allows, since C_lpf is also the unit part of the tap network
       (B10, F1).
     - Covered by ``tests/test_noise.py``. In the noise sizing run the bound sets C_lpf on both kits (2.53 pF on
       sky130, 2.21 pF on SG13G2), and the margins alone would allow 1.30 and 1.13 pF. The least chatter margin
       is 6.14 mV at fs -40 C on sky130 and 6.79 mV at ss -40 C on SG13G2.
   * - B18
     - Near both jumps the DC transfer has a steep stretch. On the way up x slides through the first inverter's
       input range while PUMP_EN is still high, and the inverter's output lifts the hysteresis switch's gate to
       about 0.2 V. In the grid-offset probe a 0.5 mV step there lets Newton land on the other branch without any
       fallback note (SG13G2 ff 85 C, 5.5 mV before the real jump, the cause of F5), points 1 to 4 mV before the
       rising jump need gmin stepping (sky130 sf -40 C, in 9 of 10 offsets, with jumps from 3.0009 to 3.0023 V),
       and the last point before the jump often converges only through the transient operating point (SG13G2).
       On the way down the sky130 passes flip between the branches over 1 to 3 mV without a note.
     - high
     - None in the bench, whose continuation rule now prints the failing value for each such trip (F5, T4). The
       stretch belongs to the comparator, and the clamp of x and the steered hysteresis current (T1) change it.
     - Closed by F9. In the continuation sign-off runs the rule failed trip_rise at sf -40 C and
       trip_fall at six more corners on sky130, and trip_rise at tt -40 C, ff 85 C and fs 85 C and in 20 of 100
       Monte Carlo samples on SG13G2. With the clamp and the transmission gate of B19 (clamp sign-off runs) every
       falling trip holds on both kits, and the rule fails only the rising trip at sky130 sf -40 C (two fallback
       notes, jumps 0.27 mV apart, slow ramp at 3.0038 V), at SG13G2 ff -40 C (five notes, 0.62 mV, 3.0049 V) and
       in 4 of 100 SG13G2 samples. On the way up the hysteresis switch still closes only once the output inverter
       has flipped, so x crosses the first inverter's input range without feedback. The holds and ramps of F9 now
       decide each jump and the notes only count. In the pause sign-off runs every trip holds on both kits with up
       to five notes a pass, and ``kontrip:dc-op-fallback`` left the list.
   * - B19
     - The clamp of T1 is a change of architecture. Three parts of it failed in trials before the design below.
       A switch pair from VSTORE to the hysteresis chain (the plan's) and an NMOS from VSTORE on PUMP_EN both push
       current from VSTORE into x while both switches conduct, and the rising dc passes fell back at sky130 ss
       -40 C (clamp trial runs). The NMOS hysteresis switch alone loses its drive as x rises past about
       VSTORE less V_T, cuts the hysteresis current gradually and leaves a steep stretch before the falling jump,
       where the dc passes flip to the other branch 5 mV early (fs 27 C branch runs). At SG13G2 tt -40 C the slow
       ramp stopped with "Timestep too small" on an inner node of the hysteresis chain (first clamp sign-off runs).
       With the switch a transmission gate, the hysteresis unit of 1/8 of M_div, sized before at 80.6 mV at
       sky130 sf 85 C and measured at 75.5 mV through the soft switch, reached 80.5 mV.
     - high
     - A follower MCX from VSTORE clamps x. A second follower MCH holds the hysteresis chain's drain from VSTORE
       below the trip, and a transmission gate (MSW on PUMP_EN_B, MSWP on PUMP_EN) joins it to x above the trip,
       so no switch path runs from VSTORE into x. Both followers take their gate from a bias branch of their own:
       MBP, a quarter of the mirror, into the diode-connected MBU and MBL. The followers are four times MBU, so at
       four times the bias current x sits near MBL's node, and ``kontrip size`` sets MBL's fingers from the
       tables for x at ``clamp_v`` = 0.6 V at tt 27 C. It refuses a clamp that sources over 0.1 % of I_ref at the
       first inverter's threshold. The fingers are 1 um on sky130, the least the logic row's two straps take, and
       a table of that finger was added, since narrow and wide fingers differ by tens of mV in V_T. The
       hysteresis unit may now be narrowed towards its share or split into parallel chains, and the tool refuses
       a predicted hysteresis outside the window at any corner. sky130 takes one unit of 0.42 um (share 0.1129
       against 0.1112 wanted), predicted at 33.6 to 73.4 mV. The dc bench prints ``div_vds_min``.
     - Met in the clamp sign-off runs, see *Clamp and steered hysteresis current*. A helper with only the
       requirements and the change tried to break it on the schematic before the sign-off (the *adversarial
       runs* of that section). Tests: ``tests/test_clamp.py`` (the sizing again, the level at tt 27 C, levels out
       of reach, the leak just past its limit, and the model against an ngspice operating point at 3.3 V at three
       corners), ``tests/test_sizing.py`` (the hysteresis share, a prediction just past either edge of the
       window) and ``tests/test_dc_post.py`` (``div_vds_min``).

   * - B20
     - The plan fails the bench when a hold gives an edge or starts off its DC point. In the hold harness runs that
       rule failed four trips on SG13G2, and the pause sign-off runs show the same four points. At tt 27 C the
       rising hold at 3.005 V, with PUMP_EN at 2.97 V at the DC point, flipped after 1.8 ms. At tt -40 C and
       fs -40 C the falling holds, with PUMP_EN at 4 and 3 mV, flipped after 2.0 and 0.9 ms. At ff -40 C the rising
       pass's last point before the jump lay on another solution (x at 2.90 V where the point before it had
       0.83 V), and its transient started on the low state.
     - high
     - A rejected point is left out, and the next hold starts one grid step back along the pass from that point's
       own DC solution, up to 10 mV back. Its ramps then cross the rejected point. The bench prints back (points
       rejected) and starts (those rejected for their start), and prints the failing value when every point
       within 10 mV is rejected. A hold that flips shows that the fold lies at or before its point, and the ramp
       from a step back then gives the edge within a few uV of that point (3.004988 V at SG13G2 tt 27 C).
     - Met at the second attempt. The first was the plan's rule, with the four failing trips above. With the step
       back all four held in the hold harness runs. In the pause sign-off runs 4 holds were rejected on sky130
       (falling, Monte Carlo samples, edges after 0.07 to 0.79 ms) and 21 on SG13G2 (17 flipping holds, 15 of them
       rising, and 4 starts off their point, each with x about 2.2 V from its DC point), never more than two a
       direction. Tests: ``tests/test_dc_post.py`` (a hold with an edge in both senses, every point within
       10 mV rejected, a missing hold after a rejected point) and ``tests/test_dc.py`` (the calls of the bench,
       the step back and its end after 10 mV).
   * - B21
     - On a steady 1 V/s ramp the tap's low-pass delays the PUMP_EN edge. In the lag runs a ramp at 0.1 V/s moved
       the edge 0.05 to 0.11 mV earlier on sky130 and 0.13 to 0.15 mV on SG13G2. The trip, the first grid point
       at or past the edge, then came a step late wherever the fold lay that close under a grid point. In the
       steady-ramp sign-off runs 8 of the 58 corner trips that the old bench gave moved 0.75 mV from it, and 44 of
       the 396 sample trips.
     - medium
     - The ramps pause 1 ms at every 0.5 mV grid point, so a delayed edge still falls on its grid point. In the
       lag runs pauses of 0.5, 1 and 2 ms gave the same edges at all ten places, each at most 0.21 ms into its
       pause.
     - Met, see *Holds and ramps*. In the pause sign-off runs every sample trip lies within 0.36 mV of the old
       bench's and all but two corner trips within 0.27 mV. The two are the sky130 falling trips at ss -40 C and
       sf -40 C, where the old passes landed early. Tests: ``tests/test_dc_post.py`` (an edge 0.2 and 0.95 ms
       into a pause and just after it, both senses).
   * - B22
     - A DC point that fails gmin and source stepping can come back with VSTORE at 0 V. In the first delay
       search at SG13G2 ff -40 C on the schematic, the point at 3.00519 V read v(vstore) = 0 and PUMP_EN 7.6 mV.
       The search took that point's VSTORE as its level, set the rising trip at 1.503 V, and the transient
       failed.
     - medium
     - The delay search takes each point's level from the sweep's own grid, in the deck and in
       ``benches/delay_post.py``. The dc bench reads v(vstore) too. A scan of every dc and confirm text file of
       the iq and delay sign-off runs (690 files) found no point off its sweep. The dc bench's binary passes
       were not scanned.
     - Fixed in the delay bench. Tests: ``tests/test_delay_post.py`` (a point at 0 V before and just past the
       jump, both senses). The dc bench is unchanged.
   * - B23
     - The sizing's quiescent current left out the first inverter, which it took to draw nothing away from its
       threshold. Over the clamped x the inverter conducts through its limiter, 169 nA at SG13G2 tt 27 C and 69 nA
       on sky130. In the schematic iq runs SG13G2 drew 909 nA in the low state at tt 27 C against 736 nA predicted
       (23.5 % over, outside the hand check's 20 %).
     - medium
     - The model adds the limiter and the inverter's NMOS in series, with x at the clamped level and the drain at
       VSTORE, up to what the mirror source gives, to the low state. Only ``iq_a`` in both sizing reports moved,
       by 9.5 % on sky130 and 22.6 % on SG13G2 at tt 27 C. The tap choice does not read it.
     - Met. Predicted over measured iq lies between 0.911 and 0.989 on sky130 and 0.980 and 0.997 on SG13G2 in
       the iq and delay sign-off runs. Tests: ``tests/test_model.py`` (the lesser path in both orders, the low
       state's share), ``tests/test_iq_hand.py``.
   * - B24
     - A time step bound alone does not hold a 1 V/ms trip at every corner. On the extracted sky130 netlist at tt
       27 C, 2 us steps on the ramp up and 5 us on the ramp down matched 0.1 us within 0.02 mV, but at ff 85 C
       they put the rising trip 2.27 mV low and the falling trip 3.85 mV high against 0.2 us steps (step
       probes). The confirm bench's fast ramp runs at 2 us steps, and its trip_ramp lies up to 2.26 mV under the
       delay bench's ramp at ff 85 C, sf 85 C, ff 27 C and sf -40 C. It agrees within 0.02 mV on SG13G2.
     - low
     - The delay bench's ramps carry a PWL corner every 5 us, the ramp up from the search's low end and the ramp
       down from its top, and take up to 100 us steps elsewhere. That holds both trips within 0.07 mV of 0.2 us steps at tt 27 C, ff 85 C and ss -40 C on
       both kits. At sky130 tt 27 C the two ramps took about 1 s against 3.4 s with the plain steps.
     - Fixed in the delay bench. The confirm bench is unchanged, with 48 mV or more of trip_ramp margin on sky130,
       and stands in ``kontrip:confirm-ramp``.
   * - B25
     - Held under the rising trip, the high state drew far over 2 uA, en_b resting in the output inverter's
       transition before the loop closed.
     - high
     - The output NMOS's gate follows en_b one V_GS lower.
     - Met, quiescent_band, both kits.
   * - B26
     - After a rest at 1.5 V, a rise at -40 C follows a smaller tap ratio and trips late, past the confirm rows'
       5 mV.
     - medium
     - None. README flow step 6 states it.
     - Open, no row measures it.

Review of the first sky130 block
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run, status
   * - F1
     - The tap's fast ratio fell short of k/N. The ratio run before gives 0.3750 (tt), 0.3778 (ss), 0.3723 (ff),
       0.3744 (sf) and 0.3770 (fs) at -40 C, and a 1 V/ms ramp from 0 V tripped at 3.17 to 3.22 V there. The
       stray estimate left out the M_div and hysteresis gates and the extracted plate capacitance.
     - high
     - Each part of the tap network is simulated on its own, the compensation MOS balances the non-MIM parts
       (B8), and ``kontrip trim`` feeds the extracted wiring back into the sizing, at most three passes. The trim
       run held after two passes.
     - Fixed for the fast ratio. The ratio run after gives 0.39957 (tt), 0.39996 (ss), 0.39904 (ff), 0.39962 (sf) and
       0.39939 (fs) at -40 C, and the ``tap_ratio`` row holds at every corner. In the confirm run confirm_rise and
       trip_ramp hold at all 15 corners, but confirm_fall misses at the two slowest stacks, by 10.1 mV at sf -40 C and
       7.6 mV at ss -40 C. At sf -40 C the tap sits 0.05 % below k/N on the slow ramp up to the trip and 0.3 % above
       it on the way down. Between 3.29 V and 3.0 V on the way down the tap moves 0.386 times as far as VSTORE. After
       the trip X is low, the top device of every M_div chain leaves saturation, and the incremental gate capacitance
       on the tap grows, so the tap network no longer divides k : (N-k) for small steps, and the stack cannot restore
       the tap within the 0.6 s of the excursion. The crossings run gives the same picture. trip_ramp, tap_ratio,
       confirm_rise, trip_rise and hysteresis hold at all three crossings, ff 85 C with high MIM meets confirm_fall,
       and ss and sf -40 C with low MIM miss it by 8.4 and 11.0 mV. Bigger MIMs shrink the share of the nonlinear
       gates. A trial with every MIM doubled (``lpf_corner_hz`` at 50 kHz, trimmed in two passes, not kept) gave 4.8
       mV at sf -40 C and 5.7 mV at ss -40 C for 20,517 um2 of block, so we kept the present size. The clamp and
       the steered hysteresis current (T1, B19) close confirm_fall: 1.13 mV at ss -40 C and 1.51 mV at sf -40 C
       in the clamp sign-off runs, 1.17 and 1.61 mV with low MIM in the clamp crossings run.
   * - F2
     - The predicted trip restates the target, so ``pred_err`` repeats the trip error.
     - medium
     - ``kontrip tables`` sweeps the kit's devices at every corner, and ``kontrip/model.py`` solves the block's DC
       operating point from them. Every series chain is solved node by node with its body bias, M_ref's drain
       sits at the mirror diode and M_div's at the first inverter's threshold. Equation 4 gives the first guess,
       and the tables correct M_div and centre the hysteresis unit. The prediction covers both trips, hysteresis,
       quiescent current and stack current at every corner.
     - Fixed. In the table sign-off run trip_predicted is 1.3 mV at tt 27 C. The compare run gives the largest
       errors over the 15 corners as +6.0 mV for the rising trip (sf 85 C), -4.2 mV for the falling trip (fs
       -40 C) and +5.1 mV for hysteresis (sf 85 C). The prediction is high at 85 C, where the extracted block
       trips lower than the schematic model.
   * - F3
     - A second Monte Carlo seed gives a trip sigma of 13.6 mV against 12.3 mV.
     - medium
     - Pelgrom-based area sizing and a matched layout.
     - Not built (``kontrip:pelgrom``, ``kontrip:layout-style``).
   * - F4
     - A fully-on ``nfet_g5v0d10v5`` gives negative thermal noise in ``.noise``, which concerns the low-pass
       resistor and the hysteresis switch. The lone-device probes show that the kit's holistic thermal noise model
       reads a device with no drain voltage low over the whole range, 0.70 to 0.82 of 4kTR from L = 0.5 um to 20
       um at V_GS = 1.8 V and V_SB = 1.2 V, far less near threshold, and negative with its source at VSS and V_GS
       of 2.4 V or more at L = 0.5 um. The pfet reads 0.83 to 0.85.
     - medium
     - ``kontrip size`` sets three devices alone, fully on with no drain voltage, against 4kTR at every corner. They
       are the low-pass device at the tap, and the hysteresis switch and the output NMOS at VSS. The noise bench
       measures a lone copy of the low-pass resistor at the tap's bias and adds the missing part as a noise-only
       current across the cell's resistor, so its vn_in carries the resistor at 4kTR. ngspice's per-device
       summary at tt 27 C gives each device's share of vn_in. At the balances the switch is open (rising) or
       works as a cascode under the hysteresis chain (falling), so it is never fully on there.
     - Fixed for the low-pass resistor. In the noise sizing run the sky130 device reads 0.807 to 0.824 of 4kTR
       over the corners, and the SG13G2 device (PSP) 1.006 to 1.010, where the bench adds nothing. On the sky130
       schematic at tt 27 C the resistor gives 6.85 % of vn_in squared in the kit's reading and the added current
       1.52 % more, which moves vn_in from 243.6 to 245.5 uV. The switch fully on at VSS reads negative at 14
       corners on sky130 and 0.055 at fs 85 C, and its share of vn_in squared is under 1e-6 at both balances,
       so it is left as it is. The output NMOS reads negative too. At the falling balance its share is
       negative, and the summary's total less every other device's share is within the rounding of the printed
       figures, under 1e-18 V2 or 2e-11 of vn_in squared, since it sits after the first inverter. The hand check of the noise bench is
       ``tests/test_noise.py``.

Review of the tap network, tables, SG13G2 and noise landings
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run, status
   * - F5
     - The SG13G2 confirm bench's own DC sweep tripped at 2.9990 V at ff 85 C, where its slow ramp and the dc
       bench tripped at 3.0047 and 3.0048 V, so confirm_rise missed by 0.5 mV and no bench noticed.
     - high
     - The dc bench judges each trip by continuation (T4). The confirm bench is a command bench that runs the dc
       bench's deck alone, then its ramps in a second run, so its dc trips are the dc bench's. Its slow ramp has
       a breakpoint every 0.5 mV within 20 mV of each dc trip and 10 ms steps elsewhere.
     - Caught. In the continuation sign-off runs the confirm bench's dc trips equal the dc bench's at all 30
       corner runs. At SG13G2 ff 85 C the 0.5 mV pass still jumps at 2.9992 V, by Newton alone (B18). The 0.35 mV
       pass stays on the high branch to its end 1 mV further, so the rule prints the failing value. In the
       grid-offset probe a 0.35 mV pass run on to 3.0063 V jumped at 3.0048 V. The table under
       *Continuation and bench cost* holds every dc and confirm figure before and after. Tests:
       ``tests/test_dc_post.py`` (agreeing jumps, jumps 5 mV apart, gaps just under and over 1 mV, a fallback
       note before the jump, a missing or cut file) and ``tests/test_confirm_post.py``.
   * - F6
     - A 1 V/ms fall after 10 ms at 3.3 V trips 9 to 29 mV under the DC falling trip on sky130 and 14 to 22 mV
       on SG13G2. With the rise at 1 V/ms 9 to 31 mV over the DC trip, a pump ramp sees a window of 81 to 97 mV,
       against 33 to 76 mV of DC hysteresis. No row held it.
     - medium
     - The delay bench prints both 1 V/ms trips and the window between them, beside the steps at 50 mV
       overdrive. The datasheet is to state the window beside the DC hysteresis.
     - Measured, see *Quiescent current and decision delay*. In the delay runs the ramps trip 11.9 to 24.0 mV
       over and 15.3 to 23.4 mV under the dc trips on sky130, and 17.9 to 31.9 and 13.6 to 19.6 mV on SG13G2.
       No row bounds the window, and the datasheet is not built (``kontrip:datasheet``). Tests:
       ``tests/test_delay_post.py`` (ramps with one and several edges, none, or the wrong start level).
   * - F7
     - CI took 87.3 core-minutes on 8 cores (22.2 minutes) with only the dc, confirm and noise benches.
     - high
     - Budget by runs times seconds (T3). The confirm bench's slow ramp dropped from about 19,500 time points to
       about 1,200. pytest reads the committed sizing reports and no longer sizes both kits twice, and ``make
       test`` sizes each kit once, before pytest.
     - See T3.

Third review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run, status
   * - T1
     - Above the trip the pull-down can carry no more than I_ref, so x falls to about 0.2 V and the M_div chains
       leave saturation, and the hysteresis chain changes region at every trip. Their gate charge moves the tap,
       which the stack cannot restore at -40 C, and a 1 V/s ramp down trips 6.5 mV (sky130 ss -40 C) from the dc
       trip. A cascode leaves saturation first.
     - high
     - A follower from VSTORE clamps x and carries the excess, and the hysteresis current is steered so that its
       chain never changes region (B19).
     - Met, first attempt. The linear-gate runs split the miss before the clamp: at ss -40 C d_fall is 7.13 mV on
       the wired deck and 1.72 mV with the gates linear, so about three quarters is the gates' share. At sf -40 C,
       where the dc falling trip failed, the tap stood 9.9 mV (referred to VSTORE) above its dc value before the
       fall on the wired deck and 1.1 mV on the linear one. In the clamp trial runs the clamp brought d_fall to
       0.73 to 0.82 mV at both corners. In the clamp sign-off runs confirm_fall holds at every corner of both
       kits, at most 1.51 mV (sky130 sf -40 C), and ``div_vds_min`` is 0.24 to 0.70 V on sky130 and 0.15 to 0.47 V
       on SG13G2, least at the 3.3 V end of the sweep at 85 C. The quiescent current, the trips and the delay are
       in *Clamp and steered hysteresis current*. The crossings hold confirm_fall too.
   * - T2
     - Without C_lpf, gate_div sees 16 to 22 mV peak to peak of the 500 kHz ripple against 14.8 to 32.2 mV of
       hysteresis there, and the locked disturbance gave one edge a crossing on the faulted schematic.
     - high
     - No design change. no_lpf stays on spec:chatter_corners as a listed miss, and no_lpf_ratio, the same patch,
       fails spec:tap_ratio.
     - As expected. In the chatter sign-off runs no_lpf leaves one edge in each crossing at all 15 corners of both
       kits, with 13.0 to 23.2 mV of ripple on gate_div on sky130 and 19.1 to 28.1 mV on SG13G2. At the -40 C
       corners that is up to 3.2 mV (sky130) and 9.5 mV (SG13G2) over the hysteresis at the gate, so only the
       comparator's bandwidth keeps the edge single. no_lpf_ratio fails tap_ratio at 10 corners on sky130 and 4
       on SG13G2, by up to 21.7 %. Listed as ``kontrip_KIT:faults:no_lpf``.
   * - T3
     - The chatter rows need 90 runs a kit at about 8 s, so CI would pass 100 core-minutes before iq, delay and
       the closed loop.
     - high
     - The budget below, as runs times measured seconds for every bench of both kits, with the existing benches
       cut first.
     - The chatter rows are in, within the budget. A clean clone of commit 4e16f81 with an empty HOME, pinned to
       2 cores, took 33.2 minutes and 62.6 core-minutes. Its two sign-offs took about 55 core-minutes (spec 679
       and 621 s, faults 149 and 214 s of wall time on 2 cores), pytest 26 s and the rest about 7. The same for
       commit e460e3a, with the chatter bench and the no_lpf faults, took 39.1 minutes and 72.0 core-minutes
       (spec 639 and 751 s, faults 316 and 390 s, pytest 33 s). With the clamp, commit 585c5e8 took 45.3 minutes
       and 82.7 core-minutes (spec 742 and 816 s, faults 390 and 494 s, pytest 41 s), and commit ffb2f93, with
       the chatter ramp from under the lower trip, 50.4 minutes and 92.9 core-minutes (spec 799 and 994 s, faults
       433 and 512 s, pytest 45 s). Commit b735d89, with the pinned packages and the cells check, took 51.0
       minutes and 93.8 core-minutes (spec 861 and 904 s, faults 474 and 497 s, pytest 49 s). The plan's 4
       core-minutes for iq and delay and 10 for the closed loop and the Verilog-A comparison would pass 100, so the
       dc bench has to be cut before they land. With one pass each way and the holds of F9, commit 3db0d88 took
       35.6 minutes and 65.6 core-minutes (steady-ramp CI run) and commit 2690011 42.8 minutes and 79.1
       core-minutes on a slower host (pause CI run). Commit 7064d38, which changed no bench, took 46.8 minutes and
       87.0 core-minutes (review CI run, spec 662 and 938 s, faults 365 and 482 s, pytest 62 s). The dc bench's
       median run is 4.1 to 4.3 s in three runs and 5.5 to 5.8 s in the two slow CI runs, where the unchanged
       chatter and noise benches ran 30 to 40 % slower too. So the 80 core-minutes and the 5 s median hold only
       on a quiet host. The band CI run held both (79.3 core-minutes, dc medians of 4.0 and 4.4 s), and
       ``kontrip:dc-budget`` left the list. The tables under *Continuation and bench cost*, *Chatter bench* and *Holds and ramps*
       give each bench.
   * - T4
     - A fine pass that starts inside the bistable band falls back at its start, and the point past every jump
       needs a fallback, so a rule that fails on any fallback note fails every trip.
     - high
     - Coarse passes of 10 mV find both jumps. Each fine pass starts 5 mV outside the band, runs 0.5 mV steps
       through its jump and a 0.35 mV pass confirms it. The 0.5 mV pass runs again up to its last point before
       the jump, and its fallback notes less those of its start point alone (a fresh operating point after a
       reset, which needs gmin stepping at most SG13G2 corners) must be none. Two jumps more than 1 mV apart or
       a fallback before the jump print the failing value. The first crossing of a pass is its jump, and later
       flips count only if the pass ends on its first branch.
     - Replaced after F9 by one 0.5 mV pass each way, a hold before each jump and ramps past it (U1 to U5, B20,
       B21). The 0.35 mV pass and the note rule are gone, and the notes are printed as counts. Before that the
       grid-offset probe had found no fallback before the jump at sky130 tt 27 C and in the Monte Carlo sample,
       and found them at the cold corners and on SG13G2.
   * - T5
     - With the tap on V_ref a unit chain at V_GS = 1.2 V sits in moderate inversion, and four times the width
       moves its gm/ID by under 8 %, so weaker inversion cannot come from sizing. Every MIM doubled left about
       3.8 mV at ss -40 C.
     - medium
     - T1 first. Both sources lifted to one common level and more MIM only where T1 does not close the row.
     - Not needed: T1 closed confirm_fall at the first attempt, so neither the lifted sources nor more MIM were
       tried. ``tests/test_tables.py`` holds the unit chain's gm/ID at V_GS = 1.2 V from the tables at every
       corner (3.58 to 7.81 /V on sky130) and, by ngspice at tt 27 C, 4.82 /V at the drawn width against 4.90 /V
       at four times it. The same calculation run once by hand on SG13G2 gives 2.91 to 4.38 /V and no change with
       width.

Continuation and bench cost
---------------------------

Every dc and confirm figure of both kits at every corner, before (old-bench runs) and after (continuation
sign-off runs), on the same extracted netlists. The tables were written by ``python3 doc/runs/bench_tables.py
figures BEFORE AFTER`` from the two runs' folders. rise and fall are the dc trips in V, d_rise and d_fall the
slow-ramp distances from them and fast the trip of the 1 V/ms ramp in V. A failing value reads 3.3 V rising and
2.8 V falling.

sky130:

======  ===========  ================  ===========  ================  =============  ============  =============  ============  ===========  ==========
corner  rise before  rise after        fall before  fall after        d_rise before  d_rise after  d_fall before  d_fall after  fast before  fast after
======  ===========  ================  ===========  ================  =============  ============  =============  ============  ===========  ==========
tt_27   3.00025      3.00025           2.94275      2.94275           0.28 mV        0.32 mV       0.47 mV        0.69 mV       3.01937      3.01939
tt_m40  3.00075      3.00075           2.95523      2.8000 (failing)  0.37 mV        0.32 mV       3.45 mV        152.44 mV     3.01630      3.01631
tt_85   2.99925      2.99925           2.93174      2.93174           0.16 mV        0.18 mV       0.87 mV        0.80 mV       3.01465      3.01464
ss_m40  3.00275      3.00175           2.95975      2.95975           1.50 mV        1.56 mV       6.67 mV        6.54 mV       3.01489      3.01487
ss_27   3.00175      3.00175           2.94725      2.94825           0.12 mV        0.13 mV       1.57 mV        1.54 mV       3.02588      3.02587
ss_85   3.00125      3.00125           2.93575      2.8000 (failing)  0.12 mV        0.21 mV       0.67 mV        135.47 mV     3.01875      3.01875
ff_m40  2.99975      2.99975           2.95075      2.95075           0.03 mV        0.06 mV       0.65 mV        0.74 mV       3.01677      3.01677
ff_27   2.99925      2.99925           2.93775      2.8000 (failing)  0.32 mV        0.12 mV       0.07 mV        137.74 mV     3.01080      3.01226
ff_85   2.99725      2.99725           2.92725      2.92725           0.12 mV        0.21 mV       0.97 mV        1.02 mV       3.00880      3.01062
sf_m40  3.00175      3.3000 (failing)  2.94725      2.8000 (failing)  3.73 mV        294.41 mV     9.97 mV        143.84 mV     3.01520      3.01520
sf_27   3.00075      3.00075           2.93375      2.93375           0.02 mV        0.04 mV       0.41 mV        0.46 mV       3.02529      3.02529
sf_85   2.99825      2.99825           2.92275      2.92275           0.07 mV        0.04 mV       0.02 mV        0.30 mV       3.01279      3.01279
fs_m40  2.99925      2.99925           2.96625      2.8000 (failing)  0.27 mV        0.32 mV       3.34 mV        162.89 mV     3.01862      3.01862
fs_27   2.99975      2.99975           2.95225      2.8000 (failing)  0.03 mV        0.13 mV       2.13 mV        150.21 mV     3.01510      3.01511
fs_85   2.99925      2.99925           2.93975      2.8000 (failing)  0.08 mV        0.08 mV       0.87 mV        138.89 mV     3.01549      3.01550
======  ===========  ================  ===========  ================  =============  ============  =============  ============  ===========  ==========

SG13G2:

======  ===========  ================  ===========  ==========  =============  ============  =============  ============  ===========  ==========
corner  rise before  rise after        fall before  fall after  d_rise before  d_rise after  d_fall before  d_fall after  fast before  fast after
======  ===========  ================  ===========  ==========  =============  ============  =============  ============  ===========  ==========
tt_27   3.00475      3.00475           2.95475      2.95475     0.03 mV        0.08 mV       0.10 mV        0.29 mV       3.02773      3.02773
tt_m40  3.00425      3.3000 (failing)  2.96125      2.96125     0.06 mV        295.79 mV     0.03 mV        0.15 mV       3.02344      3.02344
tt_85   3.00525      3.00525           2.94925      2.94925     0.15 mV        0.21 mV       0.23 mV        0.23 mV       3.03048      3.03050
ss_m40  3.00375      3.00375           2.96375      2.96375     0.35 mV        0.54 mV       0.29 mV        0.44 mV       3.02349      3.02350
ss_27   3.00425      3.00425           2.95725      2.95725     0.04 mV        0.08 mV       0.22 mV        0.14 mV       3.03030      3.03029
ss_85   3.00475      3.00475           2.95175      2.95175     0.53 mV        0.02 mV       0.25 mV        0.26 mV       3.03123      3.03123
ff_m40  3.00475      3.00475           2.95875      2.95875     0.14 mV        0.09 mV       0.13 mV        0.20 mV       3.02305      3.02305
ff_27   3.00525      3.00525           2.95225      2.95225     0.05 mV        0.10 mV       0.10 mV        0.23 mV       3.02535      3.02665
ff_85   3.00475      3.3000 (failing)  2.94675      2.94675     5.47 mV        295.18 mV     0.11 mV        0.11 mV       3.02798      3.02793
sf_m40  3.00425      3.00425           2.96275      2.96275     0.13 mV        0.31 mV       0.10 mV        0.14 mV       3.02469      3.02469
sf_27   3.00475      3.00475           2.95625      2.95625     0.04 mV        0.21 mV       0.03 mV        0.05 mV       3.02833      3.02833
sf_85   3.00525      3.00525           2.95075      2.95075     0.01 mV        0.21 mV       0.33 mV        0.33 mV       3.03138      3.03091
fs_m40  3.00425      3.00425           2.95975      2.95975     0.27 mV        0.33 mV       0.02 mV        0.04 mV       3.02403      3.02558
fs_27   3.00525      3.00475           2.95326      2.95326     0.17 mV        0.21 mV       0.24 mV        0.17 mV       3.02732      3.02732
fs_85   3.00475      3.3000 (failing)  2.94775      2.94775     0.23 mV        295.14 mV     0.03 mV        0.16 mV       3.02948      3.02948
======  ===========  ================  ===========  ==========  =============  ============  =============  ============  ===========  ==========

- Where the new bench gives a trip, it agrees with the old one within 0.5 mV but for the sky130 rising trip at
  ss -40 C (3.00275 to 3.00175 V) and the falling trip at ss 27 C (2.94725 to 2.94825 V), 1.0 mV each. There the
  slow ramp trips at 3.0033 and 2.9467 V, 0.6 mV from the old trips and 1.6 mV from the new ones. Both sit in the
  steep stretch of B18, where the jump moves with the grid by about 1 mV and both passes still agree.
- The failing values are B18's. The slow ramp, resolved near the coarse jump where the dc trip fails, trips at
  3.0056 V at sky130 sf -40 C and at 3.0042, 3.0048 and 3.0049 V at SG13G2 tt -40 C, ff 85 C and fs 85 C, where
  the old bench gave 3.00425, 3.00475 and 3.00475 V.
- At sky130 ss -40 C confirm_fall stayed at 6.5 mV (F1), until T1.
- trip_sigma with CI's seed is 10.9 mV on sky130 before and after. On SG13G2 it was 7.1 mV and now fails, as 20
  of the 100 samples print the failing value. The other 80 give 7.1 mV.

Runs and seconds of every bench in the continuation sign-off runs (eight runs at once on 8 cores, so a second
is about a core-second), written by ``python3 doc/runs/bench_tables.py seconds``:

======  =======  ====  =====================  ==================  ======
kit     bench    runs  seconds a run, median  sum (core-minutes)  before
======  =======  ====  =====================  ==================  ======
sky130  dc       115   8.6                    17.4                29
sky130  confirm  15    11.8                   3.0                 7.4
sky130  noise    15    3.3                    0.9                 0.9
SG13G2  dc       115   6.9                    15.1                14.4
SG13G2  confirm  15    17.4                   4.7                 16.3
SG13G2  noise    15    4.9                    1.3                 0.9
======  =======  ====  =====================  ==================  ======

The before column is the review's breakdown of the clean-clone CI of c41352c (F7). The dc bench now costs three
passes of about the hysteresis plus 10 mV in each direction, where the old one swept 300 mV once each way, and on
sky130 its cold corners no longer spend most of a minute in the low range. On SG13G2 the old fine sweeps rarely
fell back, and the fallbacks next to the jumps (B18) cost as much as the passes save.

The plan's estimates for the benches not built yet (chatter, chatter_corners and no_lpf 24 core-minutes, iq and
delay 4, the closed loop and the Verilog-A comparison 10) on top of the 62.6 core-minutes of the pinned CI run
come to about 101 core-minutes, just over R6's 100.

pytest before and after (warm caches, 8 cores, ``pytest --durations``):

=================================================================  ======  =====
test                                                               before  after
=================================================================  ======  =====
``test_cli.py::test_size_writes_three_files_twice_alike``          65.7 s  cut
``test_cli.py::test_committed_cells_match_a_fresh_run``            32.6 s  cut
sizing report fixture of ``test_sg13g2.py``                        25.7 s  0 s
sizing report fixture of ``test_render.py`` (sky130)               11.5 s  0 s
``test_cli.py::test_error_leaves_outputs_untouched`` (nokit)       9.7 s   12.4 s
whole suite                                                        157 s   28 s
=================================================================  ======  =====

- The two cut tests sized both kits three times more. ``make test`` now sizes both kits first and fails on any
  difference from the committed cells, which is what the second test did, and two identical sizings show the
  first's point.
- The report fixtures read the committed ``cells/KIT/kontrip_sensor.json`` instead of sizing again.
- The before suite left out the dc and confirm post-script tests, which were being rewritten. The after suite
  holds all 443 tests.

Chatter bench
-------------

The chatter bench ramps VSTORE at 1 V/ms from 100 mV under the predicted rising trip to 100 mV over it and down to
100 mV under the predicted falling trip, with 100 mV peak to peak of ripple at 500 kHz and white noise on VSTORE
and VREF, PUMP_EN loaded with 2 pF. It counts the edges of each crossing.

Cost, from the chatter timing runs. The first deck, with 20 ns steps, took 13 s a run on sky130 at tt 27 C (21
runs). On copies of the SG13G2 tt 27 C deck, four at once:

==========================================================  =========  ===========
setting                                                     seconds    time points
==========================================================  =========  ===========
100 ns steps, Sparse, reltol 1e-4                           21.3       8,415
the same without the ripple and the noise                   9.5        4,551
the same without the noise                                  12.0       4,554
the same without the ripple                                 19.1       8,408
KLU                                                         12.0       8,415
reltol 1e-3                                                 17.3       7,249
200 ns steps                                                17.9       6,479
Gear                                                        25.4       9,054
KLU, reltol 1e-3 and 200 ns steps (kept)                    7.2        4,991
==========================================================  =========  ===========

- Each noise source holds a draw for 0.5 us, and every new draw is a breakpoint after which ngspice takes a few
  short steps, which nearly doubles the time points. KLU takes 44 % off the time a point on the extracted SG13G2
  netlist.
- Against the same deck at 20 ns steps with Sparse and reltol 1e-4, the kept settings move v_trip by 0.03 mV,
  v_trip_fall by under 0.01 mV and the ripple on gate_div by 1.8 %. The edges are the same.
- Through ``signoff sim`` (with its own setup), the kept deck took 6.9 and 6.5 s at sky130 tt 27 C and ss -40 C,
  and 7.4 and 8.6 s on SG13G2.

Figures of the chatter sign-off runs, written by ``python3 doc/runs/bench_tables.py chatter RUN REPORT``. edges
are those of the rising and the falling crossing, lag is v_trip less the dc bench's trip_rise of the same run,
ripple is the 500 kHz amplitude on gate_div, and by hand and chatter margin come from the noise sizing run (the
ripple after the low-pass, and the hysteresis at the gate less that ripple and six sigma of the chatter noise).

sky130:

======  =====  ======  ================  =======  ===========  =======  =======  ==============
corner  edges  v_trip  dc trip_rise      lag      v_trip_fall  ripple   by hand  chatter margin
======  =====  ======  ================  =======  ===========  =======  =======  ==============
tt_27   1, 1   3.0151  3.00025           14.9 mV  2.9264       5.34 mV  6.32 mV  15.70 mV
tt_m40  1, 1   3.0124  3.00075           11.7 mV  2.9426       6.65 mV  7.98 mV  8.84 mV
tt_85   1, 1   3.0160  2.99925           16.7 mV  2.9176       4.58 mV  5.37 mV  21.13 mV
ss_m40  1, 1   3.0158  3.00175           14.0 mV  2.9454       5.11 mV  6.73 mV  8.48 mV
ss_27   1, 1   3.0173  3.00175           15.6 mV  2.9308       4.16 mV  5.40 mV  14.90 mV
ss_85   1, 1   3.0186  3.00125           17.4 mV  2.9183       3.61 mV  4.63 mV  20.33 mV
ff_m40  1, 1   3.0096  2.99975           9.8 mV   2.9389       8.53 mV  9.32 mV  9.01 mV
ff_27   1, 1   3.0124  2.99925           13.2 mV  2.9239       6.78 mV  7.31 mV  16.17 mV
ff_85   1, 1   3.0116  2.99725           14.4 mV  2.9151       5.76 mV  6.16 mV  21.79 mV
sf_m40  1, 1   3.0129  3.3000 (failing)           2.9366       7.62 mV  9.07 mV  11.35 mV
sf_27   1, 1   3.0135  3.00075           12.7 mV  2.9222       6.02 mV  7.09 mV  18.70 mV
sf_85   1, 1   3.0134  2.99825           15.1 mV  2.9061       5.11 mV  5.96 mV  24.29 mV
fs_m40  1, 1   3.0131  2.99925           13.9 mV  2.9475       5.69 mV  6.89 mV  6.14 mV
fs_27   1, 1   3.0161  2.99975           16.4 mV  2.9336       4.67 mV  5.56 mV  12.66 mV
fs_85   1, 1   3.0164  2.99925           17.2 mV  2.9240       4.06 mV  4.78 mV  17.88 mV
======  =====  ======  ================  =======  ===========  =======  =======  ==============

======  =======  =====  ============  ===============  ======
corner  samples  edges  least v_trip  greatest v_trip  sigma
======  =======  =====  ============  ===============  ======
tt_27   20       1, 1   2.9933        3.0216           6.9 mV
ss_m40  20       1, 1   2.9950        3.0225           6.6 mV
ff_85   20       1, 1   2.9909        3.0195           6.9 mV
======  =======  =====  ============  ===============  ======

SG13G2:

======  =====  ======  ================  =======  ===========  =======  =======  ==============
corner  edges  v_trip  dc trip_rise      lag      v_trip_fall  ripple   by hand  chatter margin
======  =====  ======  ================  =======  ===========  =======  =======  ==============
tt_27   1, 1   3.0286  3.00475           23.9 mV  2.9391       6.27 mV  6.32 mV  11.18 mV
tt_m40  1, 1   3.0251  3.3000 (failing)           2.9468       7.50 mV  7.73 mV  7.18 mV
tt_85   1, 1   3.0298  3.00525           24.6 mV  2.9326       5.43 mV  5.35 mV  14.53 mV
ss_m40  1, 1   3.0267  3.00375           23.0 mV  2.9468       6.15 mV  6.75 mV  6.79 mV
ss_27   1, 1   3.0302  3.00425           26.0 mV  2.9388       5.21 mV  5.59 mV  10.57 mV
ss_85   1, 1   3.0323  3.00475           27.6 mV  2.9326       4.56 mV  4.77 mV  13.72 mV
ff_m40  1, 1   3.0249  3.00475           20.1 mV  2.9472       9.22 mV  8.88 mV  7.37 mV
ff_27   1, 1   3.0267  3.00525           21.4 mV  2.9389       7.61 mV  7.18 mV  11.73 mV
ff_85   1, 1   3.0273  3.3000 (failing)           2.9315       6.52 mV  6.04 mV  15.33 mV
sf_m40  1, 1   3.0269  3.00425           22.7 mV  2.9481       7.07 mV  7.23 mV  7.02 mV
sf_27   1, 1   3.0290  3.00475           24.2 mV  2.9401       5.95 mV  5.95 mV  10.92 mV
sf_85   1, 1   3.0307  3.00525           25.5 mV  2.9329       5.18 mV  5.06 mV  14.06 mV
fs_m40  1, 1   3.0243  3.00425           20.0 mV  2.9450       7.98 mV  8.29 mV  7.36 mV
fs_27   1, 1   3.0283  3.00475           23.5 mV  2.9386       6.63 mV  6.74 mV  11.44 mV
fs_85   1, 1   3.0288  3.3000 (failing)           2.9312       5.71 mV  5.69 mV  14.88 mV
======  =====  ======  ================  =======  ===========  =======  =======  ==============

======  =======  =====  ============  ===============  ======
corner  samples  edges  least v_trip  greatest v_trip  sigma
======  =======  =====  ============  ===============  ======
tt_27   20       1, 1   3.0153        3.0411           7.5 mV
ss_m40  20       1, 1   3.0133        3.0393           7.5 mV
ff_85   20       1, 1   3.0142        3.0398           7.7 mV
======  =======  =====  ============  ===============  ======

- Every crossing has one edge, at every corner and in all 60 samples of each kit, where the noise sizing run
  leaves a chatter margin of 6.1 mV or more.
- On a 1 V/ms ramp the rising trip lies 9.8 to 17.4 mV over the DC trip on sky130 and 20.0 to 27.6 mV on SG13G2
  (F6).
- The ripple on gate_div lies 6 to 24 % under the hand figure on sky130 and within 9 % of it on SG13G2. The extra
  is the wiring on gate_div, which the hand figure leaves out. At tt 27 C the schematic gives 6.12 mV on sky130 and
  6.45 mV on SG13G2, within 3.1 % of the hand figures (``tests/test_chatter_hand.py``).
- The sources' densities, read from their own traces, are 1.24 uV/sqrt(Hz) on sky130 against 1.18, 1.57 on SG13G2
  against 1.72, and 2.13 uV/sqrt(Hz) on VREF against 2.00. The schematic runs of the test, with the same seed,
  give the same draws on SG13G2 and other ones on sky130 (1.14 and 2.13 uV/sqrt(Hz)).

Runs and seconds of every bench in the chatter sign-off runs (four runs at once a kit, both kits at once on 8
cores), written by ``python3 doc/runs/bench_tables.py seconds RUN``:

======  =======  ====  =====================  ==================
kit     bench    runs  seconds a run, median  sum (core-minutes)
======  =======  ====  =====================  ==================
sky130  dc       115   7.3                    14.3
sky130  confirm  15    10.2                   2.6
sky130  noise    15    2.3                    0.6
sky130  chatter  75    3.5                    4.7
SG13G2  dc       115   5.4                    12.7
SG13G2  confirm  15    16.6                   4.4
SG13G2  noise    15    3.3                    0.8
SG13G2  chatter  75    6.4                    8.3
======  =======  ====  =====================  ==================

The 150 chatter runs cost 13 core-minutes, against the plan's 24 for them and the no_lpf runs. The faults took
248 s of wall time on sky130 and 283 s on SG13G2, with the two no_lpf builds each.

Clamp and steered hysteresis current
------------------------------------

Above the trip a follower MCX from VSTORE holds x at about 0.6 V and sources the pull-down current beyond I_ref, so
the M_div chains stay saturated through the trip. Below the trip a second follower MCH feeds the hysteresis chain
from VSTORE, and above it a transmission gate (MSW, MSWP) joins the chain to x, so that chain keeps its region too.
Both followers hang from a bias branch of their own (B19).

.. list-table:: Clamp of the committed cells (sizing report, x and the clamp's current at 3.3 V above the trip,
   leak at the first inverter's threshold at the target)
   :header-rows: 1

   * - kit
     - devices (W/L um)
     - x
     - clamp current
     - threshold
     - largest leak
   * - sky130
     - MBP 5/20, MBU 2/0.5, MBL 8/0.5, MCX and MCH 8/0.5, 1 um fingers
     - 0.45 to 0.81 V
     - 176 to 327 nA
     - 1.81 to 2.34 V
     - 0.0012 % of I_ref
   * - SG13G2
     - MBP 2.5/10, MBU 0.6/0.45, MBL 1.2/0.45, MCX and MCH 2.4/0.45, 0.3 um fingers
     - 0.49 to 0.74 V
     - 129 to 226 nA
     - 0.77 to 0.92 V
     - 0.0154 % of I_ref

Attempts at sky130 ss -40 C and sf -40 C, d_fall in mV. A failing dc trip makes d_fall meaningless, and the
rising trip decides whether confirm_rise can hold.

.. list-table::
   :header-rows: 1

   * - run
     - change
     - ss -40 C
     - sf -40 C
     - dc trips
   * - linear-gate runs
     - none, the extracted wiring on the schematic
     - 7.13
     - falling trip fails
     - as before
   * - linear-gate runs
     - M_div and hysteresis gates linear
     - 1.72
     - falling trip fails
     - as before
   * - clamp trial runs
     - clamp with the plan's switch pair from VSTORE
     - 0.74
     - 0.78
     - rising fails at both
   * - clamp trial runs
     - clamp with an NMOS from VSTORE on PUMP_EN
     - 0.74
     - not run
     - rising fails
   * - clamp trial runs
     - clamp alone
     - 0.74
     - not run
     - both hold
   * - clamp trial runs
     - clamp and the follower on the hysteresis chain
     - 0.73
     - 0.82
     - rising fails at sf -40 C, as before the clamp
   * - first clamp sign-off runs
     - the same, sized by the tool, drawn and trimmed
     - 0.60
     - 1.01
     - rising fails at both, falling at fs 85 C, d_fall 5.00 mV at fs 27 C
   * - gate trial runs
     - a PMOS across the hysteresis switch
     - 1.21
     - 1.23
     - rising fails at both, fs 27 C and 85 C hold (0.05 and 0.15 mV)
   * - clamp sign-off runs
     - transmission gate, narrowed hysteresis unit
     - 1.13
     - 1.51
     - rising fails at sf -40 C

At fs 27 C the first clamp sign-off runs gave a dc falling trip of 2.95525 V against 2.9502 V for the ramp. The fs 27
C branch runs trip at 2.95022 to 2.95030 V at 0.1, 1 and 10 V/s, so the ramp's trip is no lag, and the 0.05 mV DC
sweep flips between the branches from 2.9550 V down to 2.9512 V. The NMOS switch loses its drive there, as x
nears the first inverter's threshold of about 2.2 V with its gate at VSTORE, and that is what the transmission gate
mends.

Clamp operating points, first clamp sizing. The rows hold at 3.0 V in both states (the high state with VREF raised
40 mV), and the last column at 3.3 V.

.. list-table::
   :header-rows: 1

   * - kit, corner
     - supply current, old cell
     - supply current, clamp
     - V_SD of MBP
     - x above the trip
     - top M_div V_DS above the trip
     - supply current at 3.3 V
   * - sky130 ss -40 C
     - 0.40 to 0.44 uA
     - 0.53 to 0.54 uA
     - 1.19 V
     - 0.92 V
     - 0.80 V
     - 0.72 uA
   * - sky130 ff 85 C
     - 1.02 to 1.05 uA
     - 1.23 to 1.27 uA
     - 1.83 V
     - 0.69 V
     - 0.48 V
     - 1.78 uA
   * - SG13G2 ss -40 C
     - 0.46 to 0.51 uA
     - 0.59 to 0.66 uA
     - 1.54 V
     - 0.77 V
     - 0.53 V
     - 0.77 uA
   * - SG13G2 ff 85 C
     - 1.13 to 1.15 uA
     - 1.26 to 1.40 uA
     - 2.03 V
     - 0.58 V
     - 0.23 V
     - 1.83 uA

- The bias leg and the follower on the hysteresis chain add 88 to 179 nA in the high state, and the clamp's
  current adds to the low state. Every point lies under the 2 uA of the quiescent row, which has no bench yet.
  The tool's prediction for the committed cells is 0.38 to 1.15 uA on sky130 and 0.54 to 1.21 uA on SG13G2,
  against 1.02 and 1.09 uA before.
- At VSTORE = 1.5 V the bias leg runs out of headroom (V_SD of MBP 2 mV at sky130 ss -40 C), vclamp follows
  VSTORE and x sits at VSTORE, so the clamp is off and PUMP_EN is at VSTORE.
- The rising decision at 50 mV past the trip is 0.24 to 0.62 us slower and the falling one 0.5 to 1.0 us faster,
  all 2.1 to 5.4 us, against the delay row's 20 us.
- Against commit c816014 the trips move by at most 4.5 mV (sky130 sf 85 C rising), and the hysteresis follows
  the narrowed unit.

The adversarial runs, most severe first. The first three concern the first clamp sizing and were mended before the
clamp sign-off runs.

.. list-table::
   :header-rows: 1

   * - case
     - figure
     - status
   * - The rising dc passes fall back before the jump.
     - trip_rise fails at sky130 sf -40 C and SG13G2 sf -40 C, with wiring also at SG13G2 tt -40 C and ss 27 C, and
       in 11 of 100 SG13G2 samples at tt 27 C. x slides from 2.43 to 0.95 V over 5 mV of VSTORE on SG13G2 while
       the NMOS switch stays open.
     - Open (B18). The transmission gate closes the switch from PUMP_EN, a full swing, which left sky130 sf -40 C,
       SG13G2 ff -40 C and 4 of 100 samples.
   * - The falling dc passes leave a real low branch early at the sky130 fs corners.
     - fs 85 C dc fall 2.9442 V against 2.9387 to 2.9389 V for ramps of 1, 0.2 and 0.05 V/s, confirm_fall 5.55 mV.
     - Mended by the transmission gate (B19).
   * - The hysteresis reaches its limit at sky130 sf 85 C.
     - 79.99995 mV on the schematic against 80 mV, predicted at 80.6 mV.
     - Mended by the narrowed unit and the tool's refusal (B19), 74.5 mV in the clamp sign-off runs.
   * - The SG13G2 first inverter conducts above the trip.
     - The clamp holds x 0.1 to 0.19 V under MN1's turn-on, the inverter draws 118 to 206 nA in the low state and
       en_b sits 32 to 55 mV under VSTORE. The low state draws 1.40 uA at 3.0 V at ff 85 C.
     - Accepted, inside the quiescent row's 2 uA, and named in its pending row until the iq bench measures it.
   * - A chatter ramp can start inside the hysteresis band.
     - sky130 ff 85 C, seed 11, schematic: the sample's falling trip is 2.897 V and the ramp starts at 2.9016 V,
       so the bench counts no edge. The cell without the clamp does the same.
     - The ramp now starts 100 mV under the lower predicted trip.
   * - VSTORE falls from 3.3 V to 1.0 V in 1 us.
     - PUMP_EN stays low for 19 to 25 ms at tt, sf and fs -40 C, because MR1 leaves gate_div high, against 25 to
       66 ms without the clamp. At ss -40 C 1.0 V lies under the block's dc floor of 1.15 V.
     - Not a row. It belongs to the closed loop's dip to 1.0 V (``kontrip:closed-loop``).

What held there: enable_below is 1.0 at every corner, PUMP_EN comes high from 0.57 to 1.53 V on start-up ramps of
1 V/ms and 1 V/us, the kick onto vclamp at the 1 V/ms trip stays within -6.6 and +24 mV, PUMP_EN answers a step
from 3.3 to 2.5 V within 2 to 5 us, no node rises above VSTORE, and with VREF absent PUMP_EN stays low up to 3.3 V
(the cell without the clamp floats high between 1.40 and 2.00 V at fs -40 C).

dc and confirm figures of commit c816014 (before, its clean-clone CI) and of the clamp sign-off runs (after), written
by ``python3 doc/runs/bench_tables.py figures BEFORE AFTER``, in the layout of *Continuation and bench cost*.

sky130:

======  ================  ================  ================  ==========  =============  ============  =============  ============  ===========  ==========
corner  rise before       rise after        fall before       fall after  d_rise before  d_rise after  d_fall before  d_fall after  fast before  fast after
======  ================  ================  ================  ==========  =============  ============  =============  ============  ===========  ==========
tt_27   3.00025           3.00125           2.94275           2.94677     0.32 mV        0.04 mV       0.69 mV        0.23 mV       3.01939      3.02171
tt_m40  3.00075           3.00075           2.8000 (failing)  2.95925     0.32 mV        0.57 mV       152.44 mV      0.79 mV       3.01631      3.01557
tt_85   2.99925           3.00125           2.93174           2.93625     0.18 mV        0.22 mV       0.80 mV        0.05 mV       3.01464      3.01649
ss_m40  3.00175           3.00175           2.95975           2.96425     1.56 mV        0.70 mV       6.54 mV        1.13 mV       3.01487      3.01621
ss_27   3.00175           3.00225           2.94825           2.95175     0.13 mV        0.05 mV       1.54 mV        0.01 mV       3.02587      3.02655
ss_85   3.00125           3.00275           2.8000 (failing)  2.94125     0.21 mV        0.08 mV       135.47 mV      0.14 mV       3.01875      3.02207
ff_m40  2.99975           2.99975           2.95075           2.95376     0.06 mV        0.30 mV       0.74 mV        0.09 mV       3.01677      3.01484
ff_27   2.99925           3.00025           2.8000 (failing)  2.94176     0.12 mV        0.21 mV       137.74 mV      0.20 mV       3.01226      3.01279
ff_85   2.99725           3.00025           2.92725           2.93125     0.21 mV        0.11 mV       1.02 mV        0.13 mV       3.01062      3.01279
sf_m40  3.3000 (failing)  3.3000 (failing)  2.8000 (failing)  2.95175     294.41 mV      296.24 mV     143.84 mV      1.51 mV       3.01520      3.01279
sf_27   3.00075           3.00225           2.93375           2.93925     0.04 mV        0.14 mV       0.46 mV        0.32 mV       3.02529      3.02397
sf_85   2.99825           3.00275           2.92275           2.92825     0.04 mV        0.07 mV       0.30 mV        0.09 mV       3.01279      3.01679
fs_m40  2.99925           2.99975           2.8000 (failing)  2.96675     0.32 mV        0.03 mV       162.89 mV      0.22 mV       3.01862      3.01863
fs_27   2.99975           3.00025           2.8000 (failing)  2.95475     0.13 mV        0.23 mV       150.21 mV      0.17 mV       3.01511      3.01760
fs_85   2.99925           3.00025           2.8000 (failing)  2.94425     0.08 mV        0.00 mV       138.89 mV      0.26 mV       3.01550      3.01772
======  ================  ================  ================  ==========  =============  ============  =============  ============  ===========  ==========

SG13G2:

======  ================  ================  ===========  ==========  =============  ============  =============  ============  ===========  ==========
corner  rise before       rise after        fall before  fall after  d_rise before  d_rise after  d_fall before  d_fall after  fast before  fast after
======  ================  ================  ===========  ==========  =============  ============  =============  ============  ===========  ==========
tt_27   3.00475           3.00525           2.95475      2.95525     0.08 mV        0.25 mV       0.29 mV        0.23 mV       3.02773      3.03276
tt_m40  3.3000 (failing)  3.00425           2.96125      2.96125     295.79 mV      0.08 mV       0.15 mV        0.30 mV       3.02344      3.02425
tt_85   3.00525           3.00575           2.94925      2.94925     0.21 mV        0.04 mV       0.23 mV        0.07 mV       3.03050      3.03526
ss_m40  3.00375           3.00375           2.96375      2.96425     0.54 mV        0.63 mV       0.44 mV        0.23 mV       3.02350      3.02189
ss_27   3.00425           3.00425           2.95725      2.95775     0.08 mV        0.02 mV       0.14 mV        0.06 mV       3.03029      3.03443
ss_85   3.00475           3.00525           2.95175      2.95175     0.02 mV        0.20 mV       0.26 mV        0.04 mV       3.03123      3.03738
ff_m40  3.00475           3.3000 (failing)  2.95875      2.95875     0.09 mV        295.14 mV     0.20 mV        0.09 mV       3.02305      3.02796
ff_27   3.00525           3.00575           2.95225      2.95227     0.10 mV        0.07 mV       0.23 mV        0.07 mV       3.02665      3.03070
ff_85   3.3000 (failing)  3.00675           2.94675      2.94676     295.18 mV      0.05 mV       0.11 mV        0.01 mV       3.02793      3.03329
sf_m40  3.00425           3.00425           2.96275      2.96275     0.31 mV        0.11 mV       0.14 mV        0.20 mV       3.02469      3.02807
sf_27   3.00475           3.00475           2.95625      2.95675     0.21 mV        0.16 mV       0.05 mV        0.32 mV       3.02833      3.03369
sf_85   3.00525           3.00575           2.95075      2.95075     0.21 mV        0.11 mV       0.33 mV        0.10 mV       3.03091      3.03625
fs_m40  3.00425           3.00425           2.95975      2.95975     0.33 mV        0.33 mV       0.04 mV        0.35 mV       3.02558      3.02314
fs_27   3.00475           3.00525           2.95326      2.95375     0.21 mV        0.21 mV       0.17 mV        0.21 mV       3.02732      3.03180
fs_85   3.3000 (failing)  3.00575           2.94775      2.94775     295.14 mV      0.14 mV       0.16 mV        0.04 mV       3.02948      3.03431
======  ================  ================  ===========  ==========  =============  ============  =============  ============  ===========  ==========

- Every falling trip now holds on both kits, and d_fall is at most 1.51 mV. The rising trip fails at sky130
  sf -40 C and SG13G2 ff -40 C only, by the rule of B18, while its two passes agree within 0.7 mV.
- trip_sigma with CI's seed is 12.1 mV on sky130 (10.9 mV before). On SG13G2 4 of 100 samples print the failing
  rising value (20 before), and the other 96 give 6.7 mV.
- The chatter rows hold with one edge a crossing in all 75 runs of each kit. The least chatter margin of the sizing
  falls to 4.80 mV on sky130 (fs -40 C) with the smaller hysteresis.
- The no_lpf fault on the clamped comparator leaves 13.3 to 23.8 mV (sky130) and 19.2 to 28.1 mV (SG13G2) of
  ripple on gate_div and still one edge in each crossing at all 15 corners, a miss as T2 expected. With the ramp
  from 100 mV under the lower trip (clamp CI run) the fit gives 13.0 to 23.2 and 19.1 to 27.9 mV, and every
  crossing of the clean and the faulted runs still has one edge.
- The clamp crossings run holds confirm_fall at ss and sf -40 C with low MIM (1.17 and 1.61 mV) and at ff 85 C
  with high MIM (0.11 mV). trip_rise fails at sf -40 C with low MIM, as at sf -40 C.
- The sky130 block is 141.19 by 84.46 um (11,925 um2, against 10,335 um2 at commit c816014) and the SG13G2 block
  20,521 um2 (19,106 um2).

Runs and seconds of every bench in the clamp sign-off runs (four runs at once a kit, both kits at once on 8 cores),
from ``python3 doc/runs/bench_tables.py seconds RUN``:

======  =======  ====  =====================  ==================
kit     bench    runs  median seconds a run   slowest (s)
======  =======  ====  =====================  ==================
sky130  dc       115   8.4                    19
sky130  confirm  15    11.3                   22
sky130  noise    15    2.6                    4
sky130  chatter  75    3.7                    6
SG13G2  dc       115   7.1                    40
SG13G2  confirm  15    16.0                   52
SG13G2  noise    15    4.5                    8
SG13G2  chatter  75    7.1                    10
======  =======  ====  =====================  ==================

Review of the continuation, chatter and clamp landings
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run, status
   * - F8
     - On another host of the pool (AMD EPYC), ``.ci/run`` on a clean clone of commit 7eaaad6 with an empty HOME
       stopped after 3.3 minutes at ``make cells-unchanged``. Both netlists and bench parameter files came out as
       committed, but both sizing reports differed from the tenth significant digit on (eq4_ratio
       3.3890542998614337 committed, 3.3890542977970184 there, 183 lines). The tables' fits and the vector maths
       follow the host's CPU and maths libraries in their last bits, and no package version was pinned.
     - high
     - ``kontrip unchanged cells`` replaces ``git diff --exit-code`` in ``make test``. It compares every file under
       ``cells/`` with its copy in git's index, netlists and bench parameters line for line and the sizing
       report's numbers within a relative 1e-6 or 1e-18 absolute near zero. It prints every number that moved,
       and fails on a larger move, a missing or added key or file, a changed string, flag or netlist line and a
       file that does not parse. ``requirements.txt`` pins every package, pip and setuptools, and ``make venv``
       installs it without resolving further and runs ``pip check``.
     - Met. ``tests/test_unchanged.py`` holds every number of both committed reports moved by 1e-9 (passes), a
       move of 0.99 and 1.01 times the limit up and down in both orders, the floor just under and over, a move
       of 1e-4 named with its key, missing and added keys, changed strings, flags and types, changed, added and
       removed netlist lines, garbled, empty and non-UTF-8 files, missing and uncommitted files and a folder
       outside git. In the kernel runs the usual run gives the committed cells exactly. Sandybridge and Nehalem
       give the same netlists and bench parameters and move 4 numbers of the sky130 report and 8 of the SG13G2
       report, at most 2.0e-10 relative (eq4_ratio of the 1/3 tap, 3.389054299194651), and the check passes. In
       the last-bit probe 128 to 163 numbers of a report move, at most 2.2e-9 relative (SG13G2 clamp leak share
       at ff 85 C, a weak-inversion current that magnifies its threshold's move of 1e-10), with every netlist
       and bench parameter file unchanged. The pins CI run installs the pins, passes the check with no number
       moved and ends green.
   * - F9
     - The continuation bench printed the failing value for correct trips. At sky130 sf -40 C the rising pass
       needed two gmin-stepping notes before its jump, while its two grids jumped 0.27 mV apart and the slow ramp
       tripped at 3.0038 V. At SG13G2 ff -40 C it was five notes, 0.62 mV and 3.0049 V, and 4 of CI's 100 SG13G2
       samples failed the same way. trip_rise, hysteresis and confirm_rise were pending on both kits and
       trip_sigma on SG13G2, and signoff could not judge hyst_swap and div_w_quarter on either kit. A note says
       only that Newton needed help, and F5's early landing had none.
     - high
     - The dc bench of U1 to U5, with the step back of B20 and the pauses of B21. ``benches/dc.py`` runs one
       0.5 mV pass each way from where the solution is unique, writing every vector, then ``benches/dc_hold.sp``
       from the last point before each jump: a 2 ms hold, then ramps at 1 V/s to 1 mV past the jump and 10 mV
       on. The trip is the first grid point at or past the ramps' edge. Notes are counted and decide nothing.
     - Met in the pause sign-off runs, which ran every direction on the extracted netlists (425 vectors a pass
       on sky130, 962 on SG13G2). trip_rise is 3.000 to 3.003 V on sky130 and 3.004 to 3.007 V on SG13G2,
       hysteresis 33.5 to 75 mV and 40 to 60.5 mV, confirm_rise at most 1.24 mV (sky130 sf -40 C) and 0.44 mV
       (SG13G2 ss 85 C). trip_sigma with CI's seed is 12.09 and 6.63 mV, with no failing sample. hyst_swap is
       caught by hysteresis (-75 mV on sky130, -60.5 mV on SG13G2) and div_w_quarter by trip_rise (3.3 V at every
       corner). Their rows left ``signoff/pending``. The figures are under *Holds and ramps*.

Fourth review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run, status
   * - U1
     - At sky130 sf -40 C the falling pass from 3.06 V jumps silently at 2.9515 V, while its branch exists down
       to about 2.9514 V. A ramp that stops at the jump gives no edge, and the bench would print the failing
       value.
     - high
     - After a ramp without an edge, carry on in 0.5 mV local ramps and fail after 10 mV.
     - Built. In the pause sign-off runs the ramps reached every edge within 1 mV of the jump (walk 0 at every
       corner and sample of both kits). The sky130 sf -40 C falling pass jumped at 2.9515 V there too, and the
       ramps gave the edge at 2.95132 V, so the trip is 2.9510 V. Tests: ``tests/test_dc_post.py`` (an early jump
       walked on 3 mV and just under 10 mV, both senses, and no edge within 10 mV).
   * - U2
     - Above the trip the hysteresis gate carries 10.1 % of I_ref by design (tt 27 C), and below the rising fold
       the middle solution carries 0.25 %, so a bound on that current tells neither from a correct point.
     - high
     - No current test. The hold decides the branch.
     - Built. Tests: ``tests/test_dc_post.py`` (a middle-solution point whose hold gives an edge after 0.3 ms,
       both senses). In the pause sign-off runs the holds rejected 4 points on sky130 and 17 on SG13G2 (B20).
   * - U3
     - 15 uV above the falling fold at tt 27 C, PUMP_EN is 12.4 % of VSTORE on the right branch, and 20 % at
       5 uV. A bound on PUMP_EN would fail about 4 % of falling runs.
     - high
     - No PUMP_EN bound. The hold decides the branch.
     - Built. Tests: ``tests/test_dc_post.py`` (a correct falling point with PUMP_EN at 12 % of VSTORE). In the
       pause sign-off runs the last falling points that a hold accepted had PUMP_EN at up to 31.1 % of VSTORE on
       sky130 (Monte Carlo sample 5) and 6.3 % on SG13G2 (ff 27 C).
   * - U4
     - Near the fold the answer moves with the tolerance. The falling fold lies at 2.946955 V at reltol 1e-4 and
       2.94710 V at 1e-6, and a 1 ms hold at 2.94697 V drifts PUMP_EN from 0.36 to 1.0 V.
     - medium
     - A two-sided bracket: a 2 ms hold at the last point without an edge, then a ramp to 1 mV past the jump that
       must give one, with its crossing printed.
     - Built. Tests: ``tests/test_dc_post.py`` (edges at 1.95 and 2.0 ms reject the point, one at 2.05 ms is the
       ramp's, both senses). In the pause sign-off runs the holds that flipped did so after 0.07 to 1.97 ms.
   * - U5
     - Of 337 vectors of a DC point, 270 are BSIM4 body nodes that ``.nodeset`` ignores, and the transient's
       first x differed from the DC point by 0.45 mV at sf -40 C. A start that lands elsewhere would pass as a
       ramp that left.
     - medium
     - ``.nodeset`` for the netlist's own nodes only, and a transient whose first point is off its DC point (x by
       over 1 mV or PUMP_EN on the other side of VSTORE/2) rejects the point (B20).
     - Built. Tests: ``tests/test_dc_post.py`` (x 1.1 mV off either way rejects, 0.9 mV does not, PUMP_EN on the
       far side rejects, both senses). In the pause sign-off runs the holds set 65 nodes on sky130 and 92 on
       SG13G2. The accepted starts lay within 0.11 mV (sky130) and 0.69 mV (SG13G2) of x's DC value, and four
       SG13G2 starts were rejected with x about 2.2 V off.

Holds and ramps
---------------

Every dc figure of both kits at every corner, before (old dc runs) and after (pause sign-off runs), on the same
extracted netlists, written by ``python3 doc/runs/bench_tables.py dc BEFORE AFTER``. rise and fall are the trips in
V and ramp is VSTORE at the ramps' edge. back counts the points that a hold rejected, with those rejected for their
start in brackets, and notes counts the fallback notes of the rising and falling passes. A failing value reads
3.3 V rising and 2.8 V falling.

sky130:

======  ================  ==========  =======  ====  ===========  ==========  =======  ====  =====
corner  rise before       rise after  ramp     back  fall before  fall after  ramp     back  notes
======  ================  ==========  =======  ====  ===========  ==========  =======  ====  =====
tt_27   3.00125           3.00150     3.00128  0     2.94677      2.94650     2.94691  0     0, 0
tt_m40  3.00075           3.00100     3.00088  0     2.95925      2.95900     2.95900  0     0, 1
tt_85   3.00125           3.00150     3.00150  0     2.93625      2.93600     2.93621  0     1, 0
ss_m40  3.00175           3.00200     3.00187  0     2.96425      2.96350     2.96392  0     0, 1
ss_27   3.00225           3.00250     3.00233  0     2.95175      2.95150     2.95179  0     0, 0
ss_85   3.00275           3.00300     3.00270  0     2.94125      2.94100     2.94112  0     0, 0
ff_m40  2.99975           3.00000     2.99998  0     2.95376      2.95350     2.95392  0     0, 0
ff_27   3.00025           3.00050     3.00023  0     2.94176      2.94150     2.94185  0     1, 0
ff_85   3.00025           3.00050     3.00033  0     2.93125      2.93100     2.93115  0     1, 0
sf_m40  3.3000 (failing)  3.00250     3.00228  0     2.95175      2.95100     2.95132  0     2, 1
sf_27   3.00225           3.00250     3.00250  0     2.93925      2.93900     2.93900  0     1, 1
sf_85   3.00275           3.00300     3.00272  0     2.92825      2.92800     2.92818  0     1, 0
fs_m40  2.99975           3.00000     2.99973  0     2.96675      2.96650     2.96650  0     1, 0
fs_27   3.00025           3.00050     3.00008  0     2.95475      2.95450     2.95458  0     0, 0
fs_85   3.00025           3.00050     3.00028  0     2.94425      2.94400     2.94400  0     0, 0
======  ================  ==========  =======  ====  ===========  ==========  =======  ====  =====

======  ===============  ==============  ==============  =============  ==================  =================  ===============  ==============
corner  en_below before  en_below after  tap_err before  tap_err after  div_vds_min before  div_vds_min after  pred_err before  pred_err after
======  ===============  ==============  ==============  =============  ==================  =================  ===============  ==============
tt_27   1.0000           1.0000          -0.08 uV        -0.08 uV       0.4492              0.4492             0.32 mV          0.07 mV
tt_m40  1.0000           1.0000          -14.63 uV       -14.63 uV      0.5790              0.5790             0.82 mV          0.57 mV
tt_85   1.0000           1.0000          -0.33 uV        -0.33 uV       0.3422              0.3422             0.32 mV          0.07 mV
ss_m40  1.0000           1.0000          -70.35 uV       -70.35 uV      0.6335              0.6335             0.18 mV          0.43 mV
ss_27   1.0000           1.0000          -0.26 uV        -0.26 uV       0.5016              0.5016             0.68 mV          0.93 mV
ss_85   1.0000           1.0000          -0.85 uV        -0.85 uV       0.3917              0.3917             1.18 mV          1.43 mV
ff_m40  1.0000           1.0000          -3.06 uV        -3.06 uV       0.5234              0.5234             1.82 mV          1.57 mV
ff_27   1.0000           1.0000          -0.02 uV        -0.02 uV       0.3963              0.3963             1.32 mV          1.07 mV
ff_85   1.0000           1.0000          -0.13 uV        -0.13 uV       0.2939              0.2939             1.32 mV          1.07 mV
sf_m40  1.0000           1.0000          -229.41 uV      -229.41 uV     0.4577              0.4577             298.43 mV        0.93 mV
sf_27   1.0000           1.0000          -0.67 uV        -0.67 uV       0.3318              0.3318             0.68 mV          0.93 mV
sf_85   1.0000           1.0000          -1.79 uV        -1.79 uV       0.2373              0.2373             1.18 mV          1.43 mV
fs_m40  1.0000           1.0000          -0.97 uV        -0.97 uV       0.6954              0.6954             1.82 mV          1.57 mV
fs_27   1.0000           1.0000          -0.01 uV        -0.01 uV       0.5646              0.5646             1.32 mV          1.07 mV
fs_85   1.0000           1.0000          -0.06 uV        -0.06 uV       0.4553              0.4553             1.32 mV          1.07 mV
======  ===============  ==============  ==============  =============  ==================  =================  ===============  ==============

SG13G2:

======  ================  ==========  =======  =====  ===========  ==========  =======  ====  =====
corner  rise before       rise after  ramp     back   fall before  fall after  ramp     back  notes
======  ================  ==========  =======  =====  ===========  ==========  =======  ====  =====
tt_27   3.00525           3.00500     3.00499  1      2.95525      2.95500     2.95500  0     1, 1
tt_m40  3.00425           3.00450     3.00430  0      2.96125      2.96150     2.96158  1     0, 1
tt_85   3.00575           3.00600     3.00581  0      2.94925      2.94900     2.94924  0     1, 0
ss_m40  3.00375           3.00400     3.00368  0      2.96425      2.96400     2.96417  0     0, 1
ss_27   3.00425           3.00450     3.00428  0      2.95775      2.95750     2.95764  0     2, 0
ss_85   3.00525           3.00550     3.00507  0      2.95175      2.95150     2.95174  0     1, 0
ff_m40  3.3000 (failing)  3.00500     3.00491  2 (1)  2.95875      2.95850     2.95867  0     5, 0
ff_27   3.00575           3.00600     3.00583  0      2.95227      2.95200     2.95241  0     2, 1
ff_85   3.00675           3.00700     3.00670  0      2.94676      2.94650     2.94678  0     2, 2
sf_m40  3.00425           3.00450     3.00414  0      2.96275      2.96250     2.96277  0     1, 1
sf_27   3.00475           3.00500     3.00494  0      2.95675      2.95650     2.95650  0     2, 1
sf_85   3.00575           3.00600     3.00558  0      2.95075      2.95050     2.95064  0     0, 0
fs_m40  3.00425           3.00450     3.00447  0      2.95975      2.96000     2.96012  1     0, 1
fs_27   3.00525           3.00550     3.00514  0      2.95375      2.95350     2.95350  0     1, 1
fs_85   3.00575           3.00600     3.00600  0      2.94775      2.94750     2.94777  0     2, 2
======  ================  ==========  =======  =====  ===========  ==========  =======  ====  =====

======  ===============  ==============  ==============  =============  ==================  =================  ===============  ==============
corner  en_below before  en_below after  tap_err before  tap_err after  div_vds_min before  div_vds_min after  pred_err before  pred_err after
======  ===============  ==============  ==============  =============  ==================  =================  ===============  ==============
tt_27   1.0000           1.0000          -0.24 uV        -0.24 uV       0.2910              0.2910             0.01 mV          0.26 mV
tt_m40  1.0000           1.0000          -5.76 uV        -5.76 uV       0.3798              0.3798             1.01 mV          0.76 mV
tt_85   1.0000           1.0000          -0.08 uV        -0.08 uV       0.2088              0.2088             0.49 mV          0.74 mV
ss_m40  1.0000           1.0000          -30.90 uV       -30.90 uV      0.4666              0.4666             1.51 mV          1.26 mV
ss_27   1.0000           1.0000          -0.79 uV        -0.79 uV       0.3776              0.3776             1.01 mV          0.76 mV
ss_85   1.0000           1.0000          -0.19 uV        -0.19 uV       0.2889              0.2889             0.01 mV          0.24 mV
ff_m40  1.0000           1.0000          -1.01 uV        -1.01 uV       0.2924              0.2924             294.75 mV        0.26 mV
ff_27   1.0000           1.0000          -0.09 uV        -0.09 uV       0.2092              0.2092             0.49 mV          0.74 mV
ff_85   1.0000           1.0000          -0.05 uV        -0.05 uV       0.1497              0.1497             1.49 mV          1.75 mV
sf_m40  1.0000           1.0000          -2.56 uV        -2.56 uV       0.4233              0.4233             1.01 mV          0.76 mV
sf_27   1.0000           1.0000          -0.14 uV        -0.14 uV       0.3343              0.3343             0.51 mV          0.26 mV
sf_85   1.0000           1.0000          -0.07 uV        -0.07 uV       0.2471              0.2471             0.49 mV          0.74 mV
fs_m40  1.0000           1.0000          -14.79 uV       -14.79 uV      0.3360              0.3360             1.01 mV          0.76 mV
fs_27   1.0000           1.0000          -0.46 uV        -0.46 uV       0.2484              0.2484             0.01 mV          0.24 mV
fs_85   1.0000           1.0000          -0.11 uV        -0.11 uV       0.1762              0.1762             0.49 mV          0.74 mV
======  ===============  ==============  ==============  =============  ==================  =================  ===============  ==============

- The old trip was PUMP_EN's crossing interpolated inside the jump's step, about half a step before the jump's
  point. The new trip is a grid point, so most trips moved by 0.25 mV.
- Two sky130 falling trips moved 0.75 mV, at ss -40 C and sf -40 C. There the ramps paused 1 ms at 2.9640 and
  2.9515 V without an edge, the points where the old passes had jumped, and gave it at 2.96392 and 2.95132 V.
  The old passes landed early there, as in U1.
- The two rising trips that failed before now hold. At sky130 sf -40 C the trip is 3.0025 V (edge 3.00228 V)
  and the confirm bench's slow ramp from 0 V trips at 3.00374 V. At SG13G2 ff -40 C it is 3.0050 V (edge
  3.00491 V) against 3.00493 V.
- en_below, tap_err and div_vds_min come from the low range and the coarse passes, which did not change, and
  they are equal at every corner. pred_err follows the rising trip.

trip_sigma with CI's seed at tt 27 C, written by ``python3 doc/runs/bench_tables.py sigma BEFORE AFTER`` from the
old dc runs and the pause sign-off runs:

======  ======  =======  =======  ========  =========================  ======  ========
kit     run     samples  failing  sigma     sigma without the failing  least   greatest
======  ======  =======  =======  ========  =========================  ======  ========
sky130  before  100      0        12.09 mV  12.09 mV                   2.9722  3.0312
sky130  after   100      0        12.09 mV  12.09 mV                   2.9725  3.0315
SG13G2  before  100      4        58.45 mV  6.67 mV                    2.9912  3.0227
SG13G2  after   100      0        6.63 mV   6.63 mV                    2.9915  3.0230
======  ======  =======  =======  ========  =========================  ======  ========

Every sample trip lies within 0.36 mV of the old bench's where that held.

Runs and seconds of every bench, from ``python3 doc/runs/bench_tables.py seconds RUN`` on the pause sign-off runs
(three runs at once a kit, both kits at once on six cores) and on the pause CI run (two runs at once on 2 cores):

======  =======  ====  =======================  ===================  ===================
kit     bench    runs  sign-off median (s)      CI median (s)        CI slowest (s)
======  =======  ====  =======================  ===================  ===================
sky130  dc       115   4.1                      4.2                  14
sky130  confirm  15    6.2                      7.7                  18
sky130  noise    15    2.3                      2.5                  3
sky130  chatter  75    3.6                      4.0                  6
SG13G2  dc       115   4.2                      5.5                  23
SG13G2  confirm  15    12.5                     16.9                 42
SG13G2  noise    15    4.2                      5.4                  12
SG13G2  chatter  75    7.2                      10.0                 19
======  =======  ====  =======================  ===================  ===================

- The pause CI run took 42.8 minutes and 79.1 core-minutes (spec 510 and 925 s, faults 316 and 538 s, pytest
  48 s). The steady-ramp CI run took 35.6 minutes and 65.6 core-minutes (spec 484 and 681 s, faults 272 and
  390 s, pytest 51 s), with dc medians of 4.2 and 4.3 s.
- Every SG13G2 bench ran slower in the pause CI run than in the other three runs, the unchanged chatter and noise
  benches by about 40 and 30 % on the median, so the host was slower then. The pauses cost nothing measurable: the dc
  benches of the sign-off runs summed to 511 and 547 s with steady ramps and 499 and 545 s with pauses.
- The review CI run took 46.8 minutes and 87.0 core-minutes with dc medians of 5.8 and 5.7 s. Its chatter
  medians were 4.9 and 9.9 s, so that host was slower on both kits.
- The dc bench now costs less than the confirm bench, which runs it again before its ramps.

Quiescent current and decision delay
------------------------------------

The iq bench holds each output state at the corner's level (3.0 V) with VREF at 1.2 V, and holds the high state in
the band just under the rising trip, where the comparator's loop has not closed yet. The output inverter's NMOS takes
its gate from a follower of en_b (B25), so it stays off in the band. The delay bench finds both trips with a short DC
search, steps VSTORE by 100 mV across each, and ramps VSTORE at 1 V/ms through both. Both benches load PUMP_EN with
2 pF.

Both states at the level, the band and its trip at every corner in the final iq runs, beside the sizing's
prediction (the larger state), written by ``python3 doc/runs/bench_tables.py quiescent RUN REPORT``.

sky130:

======  =======  ======  =======  =======  ============  ============
corner  high nA  low nA  band nA  trip V   predicted nA  predicted/iq
======  =======  ======  =======  =======  ============  ============
tt_27   811.7    877.3   892.6    3.00127  854.5         0.974
tt_m40  719.1    767.6   766.5    3.00083  741.7         0.966
tt_85   950.1    1024.5  1022.4   3.00148  1004.1        0.980
ss_m40  493.8    563.7   559.9    3.00269  540.7         0.959
ss_27   594.7    675.5   693.3    3.00232  651.7         0.965
ss_85   696.6    784.6   796.1    3.00264  764.6         0.975
ff_m40  absent   1021.5  1035.2   2.99996  994.7         0.974
ff_27   1106.2   1127.1  1124.3   3.00022  1107.0        0.982
ff_85   1335.1   1369.5  1355.1   3.00033  1350.3        0.986
sf_m40  977.8    1148.6  1059.7   3.00132  1119.1        0.974
sf_27   1043.8   1212.6  1193.1   3.00248  1187.0        0.979
sf_85   1108.5   1280.4  1253.8   3.00268  1257.9        0.982
fs_m40  absent   471.7   483.6    2.99969  452.0         0.958
fs_27   641.8    627.3   647.9    3.00006  607.5         0.947
fs_85   1059.4   1058.3  1078.0   3.00022  1039.5        0.981
======  =======  ======  =======  =======  ============  ============

SG13G2:

======  =======  ======  =======  =======  ============  ============
corner  high nA  low nA  band nA  trip V   predicted nA  predicted/iq
======  =======  ======  =======  =======  ============  ============
tt_27   999.9    994.5   1031.6   3.00506  975.2         0.975
tt_m40  966.6    976.4   1016.0   3.00442  948.0         0.971
tt_85   1130.0   1118.0  1207.6   3.00578  1103.7        0.977
ss_m40  738.5    764.9   771.7    3.00362  740.6         0.968
ss_27   772.1    787.0   817.1    3.00440  766.5         0.974
ss_85   847.0    858.3   931.8    3.00504  845.5         0.985
ff_m40  1248.5   1250.7  1256.1   3.00510  1219.9        0.975
ff_27   1316.9   1291.2  1374.3   3.00584  1266.7        0.962
ff_85   1531.6   1494.5  1602.5   3.00667  1470.0        0.960
sf_m40  870.3    869.7   908.0    3.00428  839.6         0.965
sf_27   945.9    929.2   989.5    3.00490  909.3         0.961
sf_85   1138.2   1114.5  1196.9   3.00560  1102.6        0.969
fs_m40  1071.8   1101.0  1106.9   3.00437  1072.5        0.974
fs_27   1072.5   1084.2  1124.6   3.00523  1065.1        0.982
fs_85   1149.2   1153.0  1249.1   3.00598  1133.4        0.983
======  =======  ======  =======  =======  ============  ============

- quiescent holds at every corner of both kits, at most 1.370 uA on sky130 (ff 85 C, PUMP_EN low) and 1.532 uA on
  SG13G2 (ff 85 C, PUMP_EN high). On sky130 the rising trip lies under 3.0 V at ff -40 C and fs -40 C, where the high
  state is absent and the low state gives iq.
- quiescent_band holds at every corner, at most 1.355 uA on sky130 and 1.603 uA on SG13G2, both at ff 85 C. The band
  draws up to 149 nA over the high state at the level on sky130 (sf 27 C) and 100 nA on SG13G2 (fs 85 C), the first
  inverter's current once x reaches its threshold.
- The low state carries the first inverter over the clamped x (B23) and the sink of the output NMOS's follower. The
  sizing reads the sink's current from the tables with its drain at half of VSTORE, not scaled from the diode's,
  and its prediction lies 1.4 to 5.3 % under the measured iq on sky130 and 1.5 to 4.0 % under it on SG13G2.
- Hand check: ``tests/test_iq_hand.py`` runs the bench on the schematic at tt 27 C, holds iq within 20 % of the sizing
  report's sum of branch currents, and holds i_band within 5 % of a plain DC pass at the band's point.
- The follower shifts the NMOS alone, so near the falling trip the low state still passes a band of its own. The
  fall-band probe finds up to 6.2 uA on sky130 and 40 uA on SG13G2 within 1 mV over the falling trip, both at ff 85 C,
  30 mV or more under 3.0 V. These are DC points, not held ones. It stands in ``kontrip:fall-band``.

Steps and ramps of the delay bench at every corner in the band sign-off runs, with the DC hysteresis from their dc
bench, written by ``python3 doc/runs/bench_tables.py delay RUN``.

sky130:

======  =========  =========  =========  =========  =========  ==========
corner  t_rise us  t_fall us  ramp_rise  ramp_fall  window mV  dc hyst mV
======  =========  =========  =========  =========  =========  ==========
tt_27   7.08       9.28       3.0223     2.9282     94.1       54.5
tt_m40  6.35       7.72       3.0164     2.9419     74.5       42.0
tt_85   8.02       10.87      3.0188     2.9166     102.2      65.5
ss_m40  8.24       9.53       3.0173     2.9441     73.2       38.0
ss_27   8.93       11.18      3.0274     2.9303     97.0       50.5
ss_85   9.82       12.72      3.0227     2.9185     104.2      62.0
ff_m40  4.98       6.38       3.0171     2.9389     78.2       46.0
ff_27   5.68       7.86       3.0151     2.9256     89.5       58.5
ff_85   6.66       9.57       3.0155     2.9140     101.4      69.5
sf_m40  5.45       6.27       3.0150     2.9364     78.6       51.0
sf_27   6.26       7.78       3.0259     2.9216     104.4      63.5
sf_85   7.02       9.19       3.0194     2.9097     109.7      75.0
fs_m40  7.85       10.15      3.0199     2.9458     74.1       33.5
fs_27   8.33       11.65      3.0185     2.9332     85.3       46.0
fs_85   9.55       13.75      3.0192     2.9219     97.3       56.5
======  =========  =========  =========  =========  =========  ==========

SG13G2:

======  =========  =========  =========  =========  =========  ==========
corner  t_rise us  t_fall us  ramp_rise  ramp_fall  window mV  dc hyst mV
======  =========  =========  =========  =========  =========  ==========
tt_27   12.44      5.57       3.0335     2.9396     93.9       50.0
tt_m40  10.27      4.67       3.0247     2.9484     76.3       43.0
tt_85   14.59      6.89       3.0360     2.9323     103.7      57.0
ss_m40  12.15      5.51       3.0222     2.9506     71.6       40.0
ss_27   13.95      6.50       3.0353     2.9410     94.3       47.0
ss_85   16.55      7.71       3.0382     2.9333     104.9      54.0
ff_m40  8.88       3.88       3.0285     2.9462     82.3       46.5
ff_27   10.92      4.87       3.0313     2.9382     93.0       53.5
ff_85   12.71      6.05       3.0339     2.9312     102.7      60.5
sf_m40  11.09      4.90       3.0288     2.9490     79.7       42.0
sf_27   13.45      5.94       3.0345     2.9407     93.8       48.5
sf_85   15.50      7.22       3.0370     2.9334     103.6      55.5
fs_m40  9.52       4.37       3.0233     2.9476     75.7       44.5
fs_27   11.33      5.31       3.0324     2.9385     93.9       52.0
fs_85   13.66      6.44       3.0349     2.9311     103.8      58.5
======  =========  =========  =========  =========  =========  ==========

- delay holds at every corner, at most 13.75 us on sky130 (fs 85 C, falling step) and 16.55 us on SG13G2 (ss 85 C,
  rising step). Each step gave one edge and no edge while it settled, at every corner of both kits.
- The search's trips lie within 0.96 mV of the dc bench's on both kits, so the overdrive is 50 mV to within 2 %.
- On the 1 V/ms ramps the window is 73.2 to 109.7 mV on sky130 and 71.6 to 104.9 mV on SG13G2 (F6). It grows
  with temperature at every process corner, as the DC hysteresis does.

Hand check of the steps at tt 27 C, printed by the delay hand runs. The slew is C_x times the swing of x over the
current difference on x at mid-swing with VSTORE 50 mV past the trip. The swing ends at the first inverter's
threshold, where en_b crosses half of VSTORE. The low-pass's time constant is that of gate_div, from its admittance
at 1 MHz.

======  ====  =========  ===========  ========  ======  ==========  =======  ===========  ========  ==========
kit     step  x start V  threshold V  swing mV  C_x fF  current nA  slew us  low-pass us  bench us  bench/slew
======  ====  =========  ===========  ========  ======  ==========  =======  ===========  ========  ==========
sky130  rise  2.8301     2.1252       -704.9    81.6    33.48       1.72     1.61         7.08      4.12
sky130  fall  0.7688     1.9697       1200.9    128.7   35.82       4.32     1.67         9.28      2.15
SG13G2  rise  2.8452     0.8460       -1999.2   61.1    22.50       5.43     1.59         12.44     2.29
SG13G2  fall  0.6859     0.8479       162.0     122.4   22.09       0.90     1.79         5.57      6.20
======  ====  =========  ===========  ========  ======  ==========  =======  ===========  ========  ==========

- t_delay at tt 27 C is 2.15 times the slew of x on sky130 and 2.29 times on SG13G2, outside the factor of 2 that
  the hand check allows. We leave the check as a miss, listed in ``kontrip:delay-hand``.
- The slew leaves out the low-pass. A step at VSTORE reaches gate_div through R_lpf and the gate capacitance of
  M_div, so the current difference builds up over about 1.6 to 1.8 us. With that time constant added, t_delay
  is 1.55 times the hand figure on sky130 and 1.77 times on SG13G2.
- SG13G2's falling step stays 2.07 times the slew plus the low-pass. Its swing is only 162 mV, so the 0.90 us slew
  is small against some part of the response that neither term covers, which we have not found. That step is not
  the one that sets t_delay.
- The current difference of 22 to 36 nA, about a tenth of I_ref, sets the delay. At 50 mV of VSTORE the tap
  moves 20 mV, and M_div's gm/ID of 3.8 to 7.7 /V (T5) turns that into 8 to 15 % of its current.

Runs and seconds of every bench in the band CI run (two runs at once on 2 cores), from ``python3
doc/runs/bench_tables.py seconds RUN``:

======  =======  ====  =================  =================
kit     bench    runs  median (s)         sum (s)
======  =======  ====  =================  =================
sky130  dc       115   4.0                540
sky130  confirm  15    6.2                111
sky130  iq       15    3.6                63
sky130  noise    15    3.0                48
sky130  chatter  75    3.9                299
sky130  delay    15    5.7                86
SG13G2  dc       115   4.4                622
SG13G2  confirm  15    12.9               243
SG13G2  iq       15    7.1                109
SG13G2  noise    15    4.1                60
SG13G2  chatter  75    7.4                587
SG13G2  delay    15    9.1                132
======  =======  ====  =================  =================

- The band CI run is green in 42.6 minutes and 79.3 core-minutes, with 790 tests passed and the listed xfail in
  61 s. The iq bench's runs took 172 s against 39 s in the iq CI run, since it now holds each state and searches
  the band.
- Its dc medians of 4.0 and 4.4 s and chatter medians of 3.9 and 7.4 s put that host among the faster ones. In the
  grid-step CI run the benches ran 30 to 55 % slower, which on such a host would bring the whole near 100
  core-minutes.
- A delay run alone on one core costs about 10 s on SG13G2 and 6 s on sky130 at tt 27 C (step probes). On SG13G2
  the model load takes about 2 s of it, each search 1 s, each step 1 s and each ramp 1.7 s.
