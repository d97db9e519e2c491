# Relations run data

make_run_data.py generated every other file in this folder. It runs the rppd calibration deck
(`relations.resistor_deck()`) and the npn13G2 unit deck (`relations.vbe_deck()`) once at the tt
corner through `desgap.spice.Simulator` and keeps what tests/test_relations.py feeds to
`relations.resistor_figures` and `relations.vbe_figures`.

| File | Contents |
|---|---|
| resistor.txt | the wrdata table of the rppd sweep, temperature, then r1 (1 um by 10 um) and r2 (1 um by 50 um) in ohm |
| resistor.out | the figures r1 and r2 that the run printed at 27 C |
| vbe.txt | the wrdata table of the Vbe sweep, temperature, then Vbe of probe_fixed, probe_ptat, plan_fixed and plan_ptat in V |

The tables carry no comment line, because `spice.parse_table` reads every line as a row. Remake
the files from the checkout's top folder with `python3 tests/cases/relations/make_run_data.py`
after a change of the decks or of the kit, and then update the figures written out in the tests.
