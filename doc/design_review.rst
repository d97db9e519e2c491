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
     - The project's own guard ring check confirms a closed, contacted ring of the right tap type around each array, tied by metal to its supply, and names the cell whose ring is missing.
     - The signoff fault entry ``guard_ring_removed`` (tests/faults/npn_ring_removed.patch) and tests/test_guard_ring.py.
   * - 2
     - With Q1:Q2:Q3 = 1:8:1 units, 22 to 27 of 40 mismatch samples at tt exceed 40 ppm/C, because the kit draws a 10 % sigma of emitter area for each npn13G2 instance. 16:128:16 units pass with the worst sample at 37 ppm/C.
     - misses a binding row
     - Q1 and Q3 have n units and Q2 has 8n, with n chosen by the sizing step's own Monte Carlo. Every unit is its own instance with Nx = 1, and mm_ok is never set.
     - ``desgap size`` judges each n on 40 fixed-seed samples of its own of the dc bench at tt, tslow_pfast and tfast_pslow, and writes no design when no n meets every budget, as in its last run (second review, case 1). signoff holds the schematic to the row (item tc_mismatch/schematic), and tests/test_npn_array.py checks one instance a unit and the common centroid. The row after extraction is open (bandgap:spec:tc_mismatch).
   * - 3
     - Output noise at 10 kHz reaches 319 nV/rtHz at tt and 125 C and 335 nV/rtHz at ss_lv and 125 C, because the budget was closed at 27 C with the gain R2/R1 instead of (R2 + 1/gm_Q3)/R1, and the sizing never read the noise ranking.
     - misses a binding row
     - The budget is closed at 125 C at the wcs corners, the tail runs at 2 I0, the input devices have about 1000 um² each, the branch sources run at gm/ID 4 to 5, and sizing iterates on the ranking.
     - ``desgap noise`` ranks the contributors at 125 C at every corner, and ``desgap size`` iterates on that ranking (tests/test_noise.py checks R1's share against 4kT R1 and the gain (R2 + 1/gm_Q3)/R1, tests/test_sizing.py the rules). signoff holds the schematic to the row at 125 C at every corner (item noise/schematic). The row after extraction is open (bandgap:spec:noise).
   * - 4
     - At ff_lv, -40 C, a 10 us ramp and 10 pF, a start-up that senses vref releases near 100 nA and the pg-gated tail then charges Cc slowly, so the block settles in 53 to 54 us.
     - misses a binding row
     - The start-up releases on a copy of the branch current against a weak sink, at no less than I0/2 at every corner, and the compensation capacitor is bounded by the settling run.
     - Not built yet (bandgap:spec:settling, desgap:fault_startup).
   * - 5
     - The loop probe finds no PMOS gate on pg in the hierarchical schematic, and on an extracted netlist it may take MR by its drain in either order of diffusions and so report the wrong loop.
     - misses phase_margin, or gives a false margin
     - Flatten the project's subcircuits first, and leave alone every PMOS with either diffusion on pg.
     - Not built yet (desgap:loop_probe, bandgap:spec:phase_margin).
   * - 6
     - The plan's CI was about 128 core-minutes, 68 to 72 minutes on 2 cores, over the 60-minute limit.
     - blocks CI
     - A budget of 100 core-minutes, 80 us start-up runs, and tables and sizing search kept out of CI. Each issue that adds a bench times one extracted run of it.
     - One schematic run of each bench at tt, timed through desgap.benches and desgap.spice on an 8-core development machine with four runs at once, took 9.3 s (dc), 0.8 s (ac), 0.8 s (noise) and 8.4 s (one mismatch sample of dc). The benches as they stood before the committed nodeset and the two dc sweeps from 25 C took 9.2 s, 2.4 s, 2.4 s and 9.2 s there, and at ff_hv and 125 C with 10 pF the ac and noise runs took 100 s and 97 s against 8.8 s and 9.0 s now. A whole ``.ci/run`` on a clean clone with CI=true took 23.7 core-minutes there, 8 minutes of wall time. The start-up and loop benches are not built yet (bandgap:spec:settling, bandgap:spec:phase_margin).
   * - 7
     - The optimum R2/R1 runs from 5.90 to 6.25 where the npn13G2 and resistor corners cross, so a single drawn ratio reaches 33 ppm/C there, and a coarse unit step of 0.25 reaches 47 ppm/C.
     - risk of a missed row
     - The corners of the table pit transistors against passives, the ratio minimises the worst TC over them, and the resistor array draws it within 0.02.
     - ``desgap size`` searches R2/R1 for the least worst TC over the eight corners on the drawn ratio, and tests/test_resistor_array.py checks the drawn ratio and refuses a case just past 0.02. signoff holds the schematic to the tc row at every corner (item tc/schematic). The row after extraction is open (bandgap:spec:tc).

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
