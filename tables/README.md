# Sizing tables

The circuits of KIELO are sized from two kinds of table, both generated in ngspice by `tables/generate.py` with the ASAP7 BSIM-CMG models. The gm/ID tables describe one fin of each device flavour, and the delay table describes a current-starved inverter like the one in the delay cell. Every CSV begins with one comment line naming the generator and the corners, followed by a header row.

## gm/ID tables

Each file holds one fin (l=20n) with VDS held at VDD/2 while VGS is swept from 0 V in 10 mV steps up to the last step not above VDD (0.70 V at tt, 0.66 V at ss and ss_cold, 0.73 V at ff). For the pmos devices the sign is dropped, so `vgs` is the source-to-gate voltage and `id_per_fin` is the source-to-drain current. The values of `gm`, `gds` and `cgg` are read from the operating point of the OSDI instance (`@n1[gm]`, `@n1[gds]`, `@n1[cgg]`, `@n1[ids]`) during the DC sweep.

Note that `cgg` includes the extrinsic overlap and fringe capacitance (`cgsext`, `cgdext`), so it is the total load a gate presents. Every gm/ID run also checks this value against the imaginary part of the gate current in a 1 GHz AC analysis (gmid_cgg.sp at tt, every flavour at |VGS| of VDD/2), and it fails if the two differ by more than 1 %. They agreed to every printed digit (nmos_lvt 41.4 aF, pmos_lvt 44.0 aF).

The files are named `gmid_<flavour>_<corner>.csv` for the flavours nmos_rvt, nmos_lvt, pmos_rvt and pmos_lvt and these corners:

| Corner | Model file | VDD (V) | Temperature (C) |
|--------|------------|---------|-----------------|
| tt | 7nm_TT.pm | 0.700 | 25 |
| ss | 7nm_SS.pm | 0.665 | 125 |
| ss_cold | 7nm_SS.pm | 0.665 | -40 |
| ff | 7nm_FF.pm | 0.735 | -40 |

The ss_cold set is there because the mismatch budget is taken at the worse of ss hot and ss cold.

| Column | Unit | Meaning |
|--------|------|---------|
| vgs | V | gate-source voltage magnitude |
| id_per_fin | A | drain current of one fin |
| gm | S | transconductance |
| gds | S | output conductance |
| gm_over_id | 1/V | gm divided by id_per_fin |
| cgg | F | total gate capacitance |

## Starved inverter delay table

The bench is an inverter of 4-fin nmos_lvt and pmos_lvt switches, starved by an nmos_lvt footer and a pmos_lvt header of F fins. The footer and header gates come from 8-fin diode-connected devices, each fed by an ideal current source I, so the starving current is I times F/8. The output drives a load capacitor C to ground, and the input is an ideal 60 ps ramp from 0 V to VDD. Delays are taken from the 50 % crossing of the input to the 50 % crossing of the output. The load is not scaled by cspread, so `load_f` is the capacitance that was simulated.

The sweep covers I of 10, 20, 30 and 40 uA, F of 32, 64 and 128 fins and C of 5, 10, 20 and 40 fF at tt, ss and ff, which gives 144 rows in `starved_delay.csv`.

| Column | Unit | Meaning |
|--------|------|---------|
| corner | | tt, ss or ff |
| fins | | footer and header fins (F) |
| current_a | A | diode current (I) |
| load_f | F | load capacitor (C) |
| tpd_rise_s | s | input falling to output rising |
| tpd_fall_s | s | input rising to output falling |

At F of 64 and above the 4-fin switches and the input ramp set most of the delay, and the current has little effect. Only the 32-fin rows at low current are strongly starved.

## Results

gm/ID of lvt devices at a few current densities, interpolated from the tables (gmid.sp in build/tables/gmid_tt, gmid_ss and gmid_ss_cold):

| Device | Corner | 0.1 uA/fin | 0.3 uA/fin | 1 uA/fin | 3 uA/fin | 10 uA/fin |
|--------|--------|-----------|-----------|---------|---------|----------|
| nmos_lvt | tt | 36.0 | 33.1 | 26.7 | 18.3 | 9.1 |
| nmos_lvt | ss | 27.1 | 25.1 | 20.4 | 13.9 | 6.6 |
| nmos_lvt | ss_cold | 44.8 | 39.7 | 29.9 | 18.9 | 8.6 |
| pmos_lvt | tt | 33.6 | 29.2 | 22.0 | 14.8 | 7.7 |
| pmos_lvt | ss | 25.1 | 21.7 | 16.1 | 10.5 | 4.8 |
| pmos_lvt | ss_cold | 41.1 | 34.4 | 24.5 | 15.7 | 7.5 |

Delay at I of 20 uA and C of 10 fF (starved_delay.sp in build/tables/delay_<corner>_f<F>):

| Corner | F | tpd_rise (ps) | tpd_fall (ps) |
|--------|---|---------------|---------------|
| tt | 32 | 58.4 | 51.8 |
| tt | 64 | 45.1 | 38.8 |
| tt | 128 | 41.6 | 36.1 |
| ss | 32 | 68.1 | 57.7 |
| ss | 64 | 57.9 | 48.0 |
| ss | 128 | 54.2 | 45.2 |
| ff | 32 | 54.3 | 48.0 |
| ff | 64 | 36.7 | 32.1 |
| ff | 128 | 32.9 | 29.2 |

## Regenerating

Run the generator from the repository root:

```
python3 tables/generate.py
python3 tables/generate.py --only gmid
python3 tables/generate.py --only delay
```

It lays out one run folder per deck under build/tables/ with `benches/spicerun.py`, runs at most two ngspice processes of one thread each, and prints each run as it finishes. The decks include only header.spice, so a broken cell elsewhere in spice/ cannot stop them. The script exits with 1 when any run fails, a measure fails or a sweep returns the wrong number of points, and it does not rewrite a table whose run failed.

You can check the committed tables with `python3 -m pytest tests/test_tables.py`. The test checks that both device types exist at every corner, that the current rises with VGS, that gm/ID in weak inversion lies between 10/V and q/kT, and that the delay falls with current and rises with load.
