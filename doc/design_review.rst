Design review
=============

The plan of the bandgap reference was reviewed against its requirements before design work began, and a second reading of the plan and the specification added one more case. This table holds every finding, the fix that the plan took, and the test or run that covers it. A finding whose test does not exist yet names the row of signoff/pending that keeps it open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 5 x 5 npn13G2 array with its outer ptap ring removed passes the kit's LU.b, because every npn13G2 PCell draws its own substrate tie within 3 um of its N+ areas. A fault that drops the ring could never fail the kit's check.
     - blocks the faults check
     - The project's own guard ring check confirms a closed, contacted ring of the right tap type around each array and each MOS group, tied by metal to its supply, and names the cell and group whose ring is missing or on the wrong net.
     - The signoff fault entries ``guard_ring_removed`` (tests/faults/npn_ring_removed.patch) and ``mos_ntap_rings_removed`` (tests/faults/mos_ntap_rings_removed.patch), tests/test_guard_ring.py, and the drawn cells' removed ring, 0.1 um gap and ring tied to VSS in tests/test_mos_cells.py.
   * - 2
     - With Q1:Q2:Q3 = 1:8:1 units, 22 to 27 of 40 mismatch samples at tt exceed 40 ppm/C, because the kit draws a 10 % sigma of emitter area for each npn13G2 instance. 16:128:16 units pass with the worst sample at 37 ppm/C.
     - misses a binding row
     - Q1 and Q3 have n units and Q2 has 8n, with n chosen by the sizing step's own Monte Carlo. Every unit is its own instance with Nx = 1, and mm_ok is never set.
     - ``desgap size`` judges each n on 40 fixed-seed samples of its own of the dc bench at tt, tslow_pfast and tfast_pslow, and writes no design when no n meets every budget, as in its last run (second review, case 1). signoff holds the extracted block to the row, and tests/test_npn_array.py checks one instance a unit and the common centroid. After extraction the worst of signoff's 40 samples at tt is 31.5 ppm/C (``.ci/run`` of the routed block).
   * - 3
     - Output noise at 10 kHz reaches 319 nV/rtHz at tt and 125 C and 335 nV/rtHz at ss_lv and 125 C, because the budget was closed at 27 C with the gain R2/R1 instead of (R2 + 1/gm_Q3)/R1, and the sizing never read the noise ranking.
     - misses a binding row
     - The budget is closed at 125 C at the wcs corners, the tail runs at 2 I0, the input devices have about 1000 um² each, the branch sources run at gm/ID 4 to 5, and sizing iterates on the ranking.
     - ``desgap noise`` ranks the contributors at 125 C at every corner, and ``desgap size`` iterates on that ranking (tests/test_noise.py checks R1's share against 4kT R1 and the gain (R2 + 1/gm_Q3)/R1, tests/test_sizing.py the rules). signoff holds the extracted block to the row at every corner, temperature and load. After extraction the worst is 269.4 nV/rtHz at ss_lv, 125 C and 1 pF (``.ci/run`` of the routed block).
   * - 4
     - At ff_lv, -40 C, a 10 us ramp and 10 pF, a start-up that senses vref releases near 100 nA and the pg-gated tail then charges Cc slowly, so the block settles in 53 to 54 us.
     - misses a binding row
     - The start-up releases on a copy of the branch current against a weak sink, at no less than I0/2 at every corner, and the compensation capacitor is bounded by the settling run.
     - ``desgap size`` measures the release against I0 at every corner and temperature of the settling row, with pg held by a source that falls slowly from near VDD, and reports the current that the start-up draws after release and its effect on vref (tests/test_startup.py checks the release search and the window just past each end in both orders). signoff's startup bench holds the extracted block to the settling row at every corner, temperature, load and ramp. The fault entry ``startup_disabled`` (tests/faults/startup_disabled.patch) turns the start-up's outputs off in the schematic and the layout and runs at a release, and tests/test_faults.py shows that the block then stays at zero current at ss_lv and -40 C. Second review, case 3, gives the figures. After extraction the worst is 19.8 us at tfast_pslow, -40 C, 10 pF and a 10 us ramp (``.ci/run`` of the routed block).
   * - 5
     - The loop probe finds no PMOS gate on pg in the hierarchical schematic, and on an extracted netlist it may take MR by its drain in either order of diffusions and so report the wrong loop.
     - misses phase_margin, or gives a false margin
     - Flatten the project's subcircuits first, and leave alone every PMOS with either diffusion on pg.
     - ``desgap stb``, signoff's stb bench. tests/test_loop.py breaks the committed schematic and a flat netlist of Magic's form (tests/cases/loop/extracted.spice, with MR's pg diffusion listed as source, gates on pg__1 and pg__2 pieces, and a start-up switch with its source on a piece), checks that both orders of MR's diffusions give the same break, fails on a renamed net, and compares the margin of a two-pole loop whose gate side halves the loop gain with the hand calculation within 2 degrees. signoff holds the extracted block to the row, 59.0 degrees at worst at ff_hv, 125 C and 10 pF (``.ci/run`` of the routed block).
   * - 6
     - The plan's CI was about 128 core-minutes, 68 to 72 minutes on 2 cores, over the 60-minute limit.
     - blocks CI
     - A budget of 100 core-minutes, 80 us start-up runs, and tables and sizing search kept out of CI. Each issue that adds a bench times one extracted run of it.
     - One schematic run of each bench at tt, timed through desgap.benches and desgap.spice on an 8-core development machine with four runs at once, took 9.3 s (dc), 0.8 s (ac), 0.8 s (noise) and 8.4 s (one mismatch sample of dc) before the loop issue. The full ``signoff run`` of this issue on that machine, shared with a test run, spent 12.6 core-minutes on the dc bench (48 runs with the 40 mismatch samples), 6.7 on ac, 6.0 on noise, 6.8 on stb (48 runs, at most 17.2 s each) and 10.8 on startup (96 runs, at most 8.3 s each), counted from the times of each run's files. That whole ``signoff run`` took 10.1 minutes of wall time and 43.3 core-minutes of user time, its three faults included, so with the unit tests (5.4 minutes on one core) and the build, CI comes to about 50 core-minutes, inside the budget of 100. With the MOS cells drawn, the ac and noise benches and the probe start every run away from 27 C from the point carried by a temperature sweep, and signoff holds five cells to DRC, LVS and extraction. A whole ``signoff run`` of that design on the same machine, alone, took 9.7 minutes of wall time and 48.4 core-minutes (user and system), its four faults included, and ``.ci/run`` on a clean clone took 16.7 minutes and 57.4 core-minutes, inside the budget of 100. With the top cell laid out, every row runs on the extracted block. The extracted netlist simulates without the 108 shorted dummy devices, whose npn13G2 units with self-heating drove every solve into gmin stepping (a dc run at tt took 69 s with them and 19 s without), and the commands respell the nodeset for the flat netlist. One extracted run of each bench at tt, 27 C and 1 pF, by ``signoff sim`` with the machine nearly idle, took 19.2 s (dc), 1.9 s (ac), 1.4 s (noise), 5.5 s (stb) and 14.6 s (startup, 1 us ramp), and one mismatch sample of dc 19.2 s. In ``.ci/run`` on a clean clone of the routed block (commit 956ae12), signoff spent 18.1 core-minutes on dc, 12.1 on ac, 11.8 on noise, 18.0 on stb and 23.0 on startup, 83.0 in all, counted from the times of each run's files. The runs at 125 C of ss_lv and tslow_pfast cost most, up to 102 s, because their operating point needs gmin stepping even from the point carried to 125 C. The start-up fault is cut from CI and runs at a release (``release = true``), because signoff runs its 96 transients one after another on one core, 21 minutes on the extracted block, which alone would take CI on two cores past 60 minutes. In CI, tests/test_faults.py still runs the patched schematic at ss_lv and -40 C and finds the block at zero current. That ``.ci/run`` took 20.0 minutes of wall time and 95.0 core-minutes (user and system) alone on the 8-core machine, inside the budget of 100.
   * - 7
     - The optimum R2/R1 runs from 5.90 to 6.25 where the npn13G2 and resistor corners cross, so a single drawn ratio reaches 33 ppm/C there, and a coarse unit step of 0.25 reaches 47 ppm/C.
     - risk of a missed row
     - The corners of the table pit transistors against passives, the ratio minimises the worst TC over them, and the resistor array draws it within 0.02.
     - ``desgap size`` searches R2/R1 for the least worst TC over the eight corners on the drawn ratio, and tests/test_resistor_array.py checks the drawn ratio and refuses a case just past 0.02. signoff holds the extracted block to the tc row at every corner. After extraction the worst is 36.2 ppm/C at tfast_pslow (``.ci/run`` of the routed block).

Found sound in the first review and not checked again: loop polarity and the operating points from -40 C to 125 C, the tail headroom at ss and 2.97 V, vref at zero TC of 1.035 V to 1.054 V, PSRR at 1 kHz of 62 dB to 95 dB, supply current of 35 uA to 38 uA, detection of the npn ratio and start-up faults, temperature updates of the OSDI models, negligible rppd flicker noise at 10 kHz, and signoff's LVS dropping a dummy whose terminals share one net.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 28 30

   * - #
     - Case
     - Rule taken
     - Status
   * - 1
     - The 40 mismatch samples run only at tt, while the optimum ratio moves from 5.90 to 6.25 between the crossing corners. A single ratio is then about 0.175 off at each crossing, about 33 ppm/C before mismatch, and with about 14 ppm/C of mismatch sigma at n = 24 roughly a third of samples at those corners would exceed 40 ppm/C while the tc and tc_mismatch rows both pass.
     - The sizing step runs its 40 fixed-seed samples at tt and at the two crossing corners, tslow_pfast and tfast_pslow, and chooses n and the ratio so that the worst sample at each of the three has margin.
     - Still open. ``desgap size`` draws its own 40 samples, from seed 100001 and so apart from signoff's, at all three corners. Its last run found no unit count that meets every budget. At tt the worst sample is 36.5, 38.0 and 33.9 ppm/C for n = 24, 32 and 48, over the sizing's budget of 30 ppm/C, and n = 64 meets that budget with 28.5 ppm/C but its noise reaches 275.4 nV/rtHz against a budget of 270 nV/rtHz. At the crossing corners the committed design, n = 48, reaches 61.6 ppm/C at tslow_pfast and 62.8 ppm/C at tfast_pslow, and n = 64 still reaches 52.5 and 56.5 ppm/C (build/bandgap/sizing.json). signoff's samples at tt give 22.9 ppm/C for the committed design. desgap:sizing and bandgap:spec:tc_mismatch in signoff/pending keep the case listed.
   * - 2
     - The loop had no margin. A probe of the first sized schematic, with 5 pF from o1 to VSS and input devices of 2 x 1246 um² a side, read 54 to 57 dB of loop gain, a crossover of 710 to 880 kHz and a phase margin of -8 to 0 degrees at tt, ss_lv, ff_hv and ff_lv, and the block fell into a limit cycle of 435 to 704 kHz after every supply ramp. The poles at pg, at x and y and at the mirror node d1 all sit near that crossover.
     - The compensation capacitor is sized from the probe at every corner and temperature of the phase_margin row, for 60 degrees on the schematic. A capacitor from pg to VDD made the margin worse (-33 to -1 degrees with 10 pF to 200 pF beside 1 pF or 5 pF on o1, at tt 27 C and ff_hv 125 C), because it adds a second low pole to the one at o1. Halving the area of the branch sources, the mirror loads or the input pair each gained 6 to 11 degrees at 20 pF, at a cost in noise and offset that the budgets do not leave.
     - ``desgap size`` searches Cc from the probe and chose 34 pF with the present start-up, with 60.4 degrees at worst (ff_lv, 125 C) on its own 24 cases. signoff's stb bench holds the extracted block to the row at every corner, temperature and load, and tests/test_loop.py compares the probe with a plain break whose pg carries copies of the moved gates (63.8 and 63.4 degrees, 189 kHz and 192 kHz, at tt and 27 C). After extraction the worst is 59.0 degrees at ff_hv, 125 C and 10 pF (``.ci/run`` of the routed block).
   * - 3
     - The first start-up released at 4.3 % to 19.2 % of I0 (ss_lv at 125 C and ff_hv at -40 C), because its always-on sink of 20 narrow NMOS in series spreads threefold over the corners. With 32 pF on o1 the tail, held near that release current, charged o1 at about 0.6 uA, and the block settled in 24.7 us to 79.4 us over the 96 cases of the settling row, 24 of them above 50 us.
     - A release that tracks I0, and a boost to the tail while the start-up is on. Two copies of a branch source at I0/24 feed the diode MS5 and the node s. MS2, three units of MS5 above the rppd string RS, sinks from s and is held near n Vt ln 3 / RS above the release, which is then PTAT over rppd as I0 is. MSB adds to the tail while s is low, because near the release the pair sees only (1 - I/I0) Vt ln 8 at its input and passes little of its tail to o1. At zero current MKF holds s low while vref is below about half a volt.
     - Taken. ``desgap size --loop`` found the release, rising as at power-up, at 0.767 I0 (ss_lv, 125 C) to 1.082 I0 (tfast_pslow, -40 C) over the 24 corners and temperatures. The comparator has hysteresis, so where it lets go above I0 it stays off as the loop brings the current back, and in the closed loop MS3 carries at most 0.019 nA at I0. The start-up draws at most 0.86 uA after release (ff_hv, 125 C), vref at tt and 27 C moves by less than 0.1 uV without it, and the sizing's settling runs at four corners reached 17.3 us at worst (tt, -40 C, 10 pF, 10 us ramp). The first try, a kick of tens of nA into MS5 in place of the vref detector, needed a PMOS longer than the PCell's 10 um, and drawn as 80 devices of 0.3 um by 10 um in series it left the noise bench at sf and fs at 125 C unfinished after 90 s, because gmin stepping, which has no step bound, did the work. The pull-up of the vref detector is 20 such devices, each in a well of its own, since a shared well stalled the startup bench at -40 C.

Own rule checks against the kit's deck
--------------------------------------

The project's own LU.b and wide-line spacing scripts (README, "Own rule checks") and the kit's deck, as signoff's drc runs it, agree on every cell and on the block: neither finds a violation. The own figures below are those of ``desgap rules`` in ``make test`` of the clean ``.ci/run`` of this issue, and the deck's are from signoff's drc in the same run. No cell is flagged by one and passed by the other.

.. list-table::
   :header-rows: 1
   :widths: 16 24 30 30

   * - Rule
     - Cell
     - Own script
     - Kit's deck
   * - LU.b
     - bandgap, bg_amp
     - 0 violations, farthest N+ point 14.500 um from a tie
     - clean
   * - LU.b
     - bg_startup, bg_npn
     - 0 violations, 12.320 um and 2.100 um
     - clean
   * - M1.e
     - bandgap, bg_npn
     - 0 violations, closest pair 0.250 um
     - clean
   * - M2.e, M3.e
     - bandgap
     - 0 violations, closest pairs 0.700 um and 0.350 um
     - clean
   * - M4.e, M5.e, the .f rules, TM2.bR
     - every cell
     - 0 violations, no pair within 1 um past the limit
     - clean

Two differences of construction were read in the deck's text and were not run against the deck, because no layout of the project comes near them.

1. The deck grows the ties in 0.5 um octagon steps to 20 um and flags an N+ area only when no part of it touches the grown ties. An area with one end within 20 um of a tie and its far end beyond would pass the deck, and the own script, which measures every point, fails it (test cases ``lu_b_corner_20.01_x`` and ``lu_b_between_ties_20.01_x``).
2. The deck measures the space from the metal to its wide part with KLayout's default shielding. While the own script was written, the same call with shielding on did not report two 1 um Metal2 lines 0.235 um apart, because each line's own copy in the metal layer shields it, so two wide lines between the basic space of 0.21 um and 0.24 um would pass the deck. The own script measures without shielding (test case ``M2.e_two_wide_lines``).
