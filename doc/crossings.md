# Corner crossings

The specification's ranges allow more combinations than the six locked corners: five MOS sections (tt, ss, ff, sf, fs), a supply of 3.0 V or 3.3 V, a temperature of -40 C, 27 C or 125 C, and passives (rppd and cmim together) at bcs, typical or wcs. We run the benches after extraction at all 90 of them, outside CI, before the corners count as closed. This is the first pass, on the hand point (doc/miller.md). The final block, sized by the gm/ID walk, will need its own pass, and the pending row study:corner-crossings stays open until then.

## How it runs

`make crossings` writes signoff/crossings.toml with doc/crossings.py from the locked limits and runs `signoff run signoff/crossings.toml --only spec`. The configuration includes signoff/miller.limits.toml, so its rows and limits are the specification's, and adds the 84 combinations that are not locked corners. The core is extracted with wire resistance, as in CI, and the loop, open-loop and supply benches run at every combination. The table below is printed by `doc/crossings.py table` from the run's values.csv, ordered by the phase margin with 10 pF. A figure that misses its row would be printed in bold.

The run ends in SIGNOFF FAIL, because offset_sigma and residual_offset have no benches and the configuration has no pending rows of its own. The gbw, phase_margin, dc_gain and supply_current rows passed at every combination. Mismatch is not simulated, and pre_layout stays 0 as `signoff` extracts it, so the loop figures read 1.3 to 2.1 deg and about 2% high here as they do at the locked corners (design note, pre_layout check). Resistors and capacitors at opposite extremes (bcs rppd with wcs cmim) were not run.

## Results

| class | combinations | least phase margin, 10 pF (deg) | least GBW (MHz) | least gain (dB) | most IDD (uA) |
|---|---|---|---|---|---|
| slow and cold (mos_ss, -40 C, 3.0 V and 3.3 V, wcs) | 2 | 79.65 | 16.69 | 83.97 | 441.9 |
| fast and hot at low supply (mos_ff, 125 C, 3.0 V) | 3 | 66.01 (ff_hot) | 11.86 (wcs) | 82.60 | 442.8 |
| passives against transistors (every section, bcs and wcs, 125 C and -40 C) | 40 | 65.38 (sf_hot) | 11.40 (ss) | 82.60 | 443.4 |
| mixed sections (mos_sf, mos_fs) | 36 | 65.38 (sf_hot) | 11.54 (fs, 3.0 V, 125 C, wcs) | 82.75 | 443.1 |
| all | 90 | 65.38 (sf_hot) | 11.40 (ss) | 82.60 (ff_hot and mos_ff, 3.0 V, 125 C, typical) | 443.4 (mos_ff, 3.3 V, 125 C) |

- No combination misses a row. The least phase margin is at the locked corner sf_hot, and the least that is not locked is mos_sf at 3.0 V, 125 C and bcs (65.40 deg), within 0.02 deg of it.
- The phase margin is set by temperature and passives. Every 125 C, bcs combination lies between 65.38 and 66.26 deg, every 27 C, bcs one between 68.28 and 69.16 deg, and typical or wcs passives add 4 deg or more. The MOS section and the supply move it by under 1 deg.
- The least GBW is at the locked corner ss (125 C, wcs, 3.0 V), as review R1 sized for. Slow and cold is the easiest class, because gm1 rises as the temperature falls.
- On the earlier point with RC = 1/gm5 at tt, 12 of 180 such combinations had missed 60 deg with 10 pF (design review R8). The rule of R8 and R9 lifted the worst by 6.6 deg.

The full table was printed by `make crossings` on a clean clone at commit 13a7504, which took 8.2 min on 8 cores while other runs shared them. The same run from an uncommitted tree with the same sources, earlier, differed in one figure by 0.01 MHz (tt, 3.0 V, 125 C, wcs).

| corner | MOS | VDD (V) | T (C) | passives | pm 10 pF (deg) | pm 1 pF (deg) | GBW 10 pF (MHz) | gain (dB) | IDD (uA) |
|---|---|---|---|---|---|---|---|---|---|
| sf_hot | mos_sf | 3.3 | 125 | bcs | 65.38 | 80.33 | 13.96 | 83.12 | 443.14 |
| sf_3v0_125c_bcs | mos_sf | 3 | 125 | bcs | 65.40 | 80.30 | 13.89 | 83.06 | 442.55 |
| ss_3v3_125c_bcs | mos_ss | 3.3 | 125 | bcs | 65.64 | 80.37 | 13.60 | 83.25 | 442.46 |
| ss_bcs | mos_ss | 3 | 125 | bcs | 65.67 | 80.35 | 13.53 | 83.18 | 441.85 |
| tt_3v3_125c_bcs | mos_tt | 3.3 | 125 | bcs | 65.80 | 80.57 | 13.86 | 82.98 | 442.91 |
| tt_3v0_125c_bcs | mos_tt | 3 | 125 | bcs | 65.83 | 80.54 | 13.79 | 82.92 | 442.31 |
| ff_3v3_125c_bcs | mos_ff | 3.3 | 125 | bcs | 65.99 | 80.77 | 14.11 | 82.66 | 443.38 |
| ff_hot | mos_ff | 3 | 125 | bcs | 66.01 | 80.74 | 14.05 | 82.60 | 442.79 |
| fs_3v3_125c_bcs | mos_fs | 3.3 | 125 | bcs | 66.23 | 80.81 | 13.76 | 82.82 | 442.69 |
| fs_3v0_125c_bcs | mos_fs | 3 | 125 | bcs | 66.26 | 80.78 | 13.68 | 82.75 | 442.08 |
| sf_3v0_27c_bcs | mos_sf | 3 | 27 | bcs | 68.28 | 83.61 | 17.12 | 83.60 | 442.05 |
| sf_3v3_27c_bcs | mos_sf | 3.3 | 27 | bcs | 68.30 | 83.66 | 17.18 | 83.62 | 442.70 |
| ss_3v0_27c_bcs | mos_ss | 3 | 27 | bcs | 68.47 | 83.56 | 16.65 | 83.72 | 441.35 |
| ss_3v3_27c_bcs | mos_ss | 3.3 | 27 | bcs | 68.48 | 83.62 | 16.72 | 83.74 | 442.03 |
| tt_3v0_27c_bcs | mos_tt | 3 | 27 | bcs | 68.71 | 83.84 | 16.99 | 83.47 | 441.81 |
| tt_3v3_27c_bcs | mos_tt | 3.3 | 27 | bcs | 68.73 | 83.89 | 17.06 | 83.50 | 442.48 |
| ff_3v0_27c_bcs | mos_ff | 3 | 27 | bcs | 68.96 | 84.12 | 17.33 | 83.19 | 442.28 |
| ff_3v3_27c_bcs | mos_ff | 3.3 | 27 | bcs | 68.99 | 84.18 | 17.40 | 83.22 | 442.93 |
| fs_3v0_27c_bcs | mos_fs | 3 | 27 | bcs | 69.14 | 84.07 | 16.86 | 83.33 | 441.58 |
| fs_3v3_27c_bcs | mos_fs | 3.3 | 27 | bcs | 69.16 | 84.12 | 16.93 | 83.35 | 442.25 |
| sf_3v0_m40c_bcs | mos_sf | 3 | -40 | bcs | 69.69 | 85.76 | 20.03 | 83.85 | 441.85 |
| sf_3v3_125c_typ | mos_sf | 3.3 | 125 | typ | 69.72 | 83.58 | 12.77 | 83.12 | 443.14 |
| sf_3v0_125c_typ | mos_sf | 3 | 125 | typ | 69.73 | 83.54 | 12.71 | 83.06 | 442.55 |
| sf_3v3_m40c_bcs | mos_sf | 3.3 | -40 | bcs | 69.74 | 85.82 | 20.08 | 83.85 | 442.56 |
| ss_3v0_m40c_bcs | mos_ss | 3 | -40 | bcs | 69.84 | 85.64 | 19.47 | 83.97 | 441.14 |
| ss_3v3_m40c_bcs | mos_ss | 3.3 | -40 | bcs | 69.88 | 85.71 | 19.53 | 83.98 | 441.87 |
| ss_3v3_125c_typ | mos_ss | 3.3 | 125 | typ | 69.90 | 83.54 | 12.44 | 83.25 | 442.46 |
| ss_3v0_125c_typ | mos_ss | 3 | 125 | typ | 69.91 | 83.51 | 12.37 | 83.18 | 441.85 |
| tt_3v3_125c_typ | mos_tt | 3.3 | 125 | typ | 70.12 | 83.79 | 12.68 | 82.98 | 442.91 |
| tt_3v0_125c_typ | mos_tt | 3 | 125 | typ | 70.13 | 83.75 | 12.61 | 82.92 | 442.31 |
| tt_3v0_m40c_bcs | mos_tt | 3 | -40 | bcs | 70.14 | 85.98 | 19.89 | 83.72 | 441.61 |
| tt_3v3_m40c_bcs | mos_tt | 3.3 | -40 | bcs | 70.19 | 86.05 | 19.94 | 83.73 | 442.33 |
| ff_3v3_125c_typ | mos_ff | 3.3 | 125 | typ | 70.35 | 84.05 | 12.92 | 82.66 | 443.38 |
| ff_3v0_125c_typ | mos_ff | 3 | 125 | typ | 70.35 | 84.01 | 12.86 | 82.60 | 442.79 |
| ff_3v0_m40c_bcs | mos_ff | 3 | -40 | bcs | 70.45 | 86.33 | 20.31 | 83.44 | 442.10 |
| ff | mos_ff | 3.3 | -40 | bcs | 70.51 | 86.40 | 20.36 | 83.44 | 442.80 |
| fs_3v3_125c_typ | mos_fs | 3.3 | 125 | typ | 70.52 | 84.00 | 12.58 | 82.82 | 442.69 |
| fs_3v0_125c_typ | mos_fs | 3 | 125 | typ | 70.52 | 83.96 | 12.51 | 82.75 | 442.08 |
| fs_3v0_m40c_bcs | mos_fs | 3 | -40 | bcs | 70.58 | 86.21 | 19.74 | 83.58 | 441.38 |
| fs_3v3_m40c_bcs | mos_fs | 3.3 | -40 | bcs | 70.63 | 86.27 | 19.80 | 83.59 | 442.10 |
| sf_3v0_27c_typ | mos_sf | 3 | 27 | typ | 73.04 | 87.30 | 15.72 | 83.60 | 442.05 |
| sf_3v3_27c_typ | mos_sf | 3.3 | 27 | typ | 73.07 | 87.36 | 15.78 | 83.62 | 442.70 |
| ss_3v0_27c_typ | mos_ss | 3 | 27 | typ | 73.14 | 87.16 | 15.28 | 83.72 | 441.35 |
| ss_3v3_27c_typ | mos_ss | 3.3 | 27 | typ | 73.16 | 87.22 | 15.34 | 83.74 | 442.03 |
| tt_3v0_27c_typ | mos_tt | 3 | 27 | typ | 73.44 | 87.50 | 15.60 | 83.47 | 441.81 |
| tt | mos_tt | 3.3 | 27 | typ | 73.47 | 87.56 | 15.66 | 83.50 | 442.48 |
| sf_3v0_125c_wcs | mos_sf | 3 | 125 | wcs | 73.71 | 86.58 | 11.73 | 83.06 | 442.55 |
| sf_3v3_125c_wcs | mos_sf | 3.3 | 125 | wcs | 73.72 | 86.63 | 11.78 | 83.12 | 443.14 |
| ff_3v0_27c_typ | mos_ff | 3 | 27 | typ | 73.75 | 87.84 | 15.92 | 83.19 | 442.28 |
| ff_3v3_27c_typ | mos_ff | 3.3 | 27 | typ | 73.79 | 87.91 | 15.98 | 83.22 | 442.93 |
| ss_3v3_125c_wcs | mos_ss | 3.3 | 125 | wcs | 73.81 | 86.52 | 11.47 | 83.25 | 442.46 |
| ss | mos_ss | 3 | 125 | wcs | 73.82 | 86.47 | 11.40 | 83.18 | 441.85 |
| fs_3v0_27c_typ | mos_fs | 3 | 27 | typ | 73.83 | 87.69 | 15.48 | 83.33 | 441.58 |
| fs_3v3_27c_typ | mos_fs | 3.3 | 27 | typ | 73.86 | 87.75 | 15.54 | 83.35 | 442.25 |
| tt_3v0_125c_wcs | mos_tt | 3 | 125 | wcs | 74.07 | 86.76 | 11.63 | 82.92 | 442.31 |
| tt_3v3_125c_wcs | mos_tt | 3.3 | 125 | wcs | 74.08 | 86.81 | 11.70 | 82.98 | 442.91 |
| ff_3v0_125c_wcs | mos_ff | 3 | 125 | wcs | 74.35 | 87.06 | 11.86 | 82.60 | 442.79 |
| ff_3v3_125c_wcs | mos_ff | 3.3 | 125 | wcs | 74.36 | 87.12 | 11.92 | 82.66 | 443.38 |
| fs_3v0_125c_wcs | mos_fs | 3 | 125 | wcs | 74.44 | 86.94 | 11.54 | 82.75 | 442.08 |
| fs_3v3_125c_wcs | mos_fs | 3.3 | 125 | wcs | 74.44 | 86.99 | 11.60 | 82.82 | 442.69 |
| sf_3v0_m40c_typ | mos_sf | 3 | -40 | typ | 74.88 | 89.90 | 18.48 | 83.85 | 441.85 |
| ss_3v0_m40c_typ | mos_ss | 3 | -40 | typ | 74.93 | 89.68 | 17.94 | 83.97 | 441.14 |
| sf_3v3_m40c_typ | mos_sf | 3.3 | -40 | typ | 74.94 | 89.97 | 18.53 | 83.85 | 442.56 |
| ss_3v3_m40c_typ | mos_ss | 3.3 | -40 | typ | 74.98 | 89.75 | 18.00 | 83.98 | 441.87 |
| tt_3v0_m40c_typ | mos_tt | 3 | -40 | typ | 75.28 | 90.09 | 18.35 | 83.72 | 441.61 |
| tt_3v3_m40c_typ | mos_tt | 3.3 | -40 | typ | 75.34 | 90.16 | 18.40 | 83.73 | 442.33 |
| ff_3v0_m40c_typ | mos_ff | 3 | -40 | typ | 75.67 | 90.51 | 18.74 | 83.44 | 442.10 |
| fs_3v0_m40c_typ | mos_fs | 3 | -40 | typ | 75.70 | 90.28 | 18.20 | 83.58 | 441.38 |
| ff_3v3_m40c_typ | mos_ff | 3.3 | -40 | typ | 75.73 | 90.58 | 18.79 | 83.44 | 442.80 |
| fs_3v3_m40c_typ | mos_fs | 3.3 | -40 | typ | 75.75 | 90.35 | 18.26 | 83.59 | 442.10 |
| sf_3v0_27c_wcs | mos_sf | 3 | 27 | wcs | 77.45 | 90.79 | 14.57 | 83.60 | 442.05 |
| ss_3v0_27c_wcs | mos_ss | 3 | 27 | wcs | 77.46 | 90.56 | 14.14 | 83.72 | 441.35 |
| sf_3v3_27c_wcs | mos_sf | 3.3 | 27 | wcs | 77.49 | 90.86 | 14.62 | 83.62 | 442.70 |
| ss_3v3_27c_wcs | mos_ss | 3.3 | 27 | wcs | 77.50 | 90.63 | 14.20 | 83.74 | 442.03 |
| tt_3v0_27c_wcs | mos_tt | 3 | 27 | wcs | 77.81 | 90.95 | 14.45 | 83.47 | 441.81 |
| tt_3v3_27c_wcs | mos_tt | 3.3 | 27 | wcs | 77.85 | 91.03 | 14.51 | 83.50 | 442.48 |
| fs_3v0_27c_wcs | mos_fs | 3 | 27 | wcs | 78.17 | 91.12 | 14.33 | 83.33 | 441.58 |
| ff_3v0_27c_wcs | mos_ff | 3 | 27 | wcs | 78.18 | 91.36 | 14.76 | 83.19 | 442.28 |
| fs_3v3_27c_wcs | mos_fs | 3.3 | 27 | wcs | 78.22 | 91.19 | 14.39 | 83.35 | 442.25 |
| ff_3v3_27c_wcs | mos_ff | 3.3 | 27 | wcs | 78.23 | 91.43 | 14.81 | 83.22 | 442.93 |
| ss_3v0_m40c_wcs | mos_ss | 3 | -40 | wcs | 79.65 | 93.51 | 16.69 | 83.97 | 441.14 |
| sf_3v0_m40c_wcs | mos_sf | 3 | -40 | wcs | 79.70 | 93.84 | 17.22 | 83.85 | 441.85 |
| ss_3v3_m40c_wcs | mos_ss | 3.3 | -40 | wcs | 79.72 | 93.59 | 16.74 | 83.98 | 441.87 |
| sf_3v3_m40c_wcs | mos_sf | 3.3 | -40 | wcs | 79.77 | 93.92 | 17.26 | 83.85 | 442.56 |
| tt_3v0_m40c_wcs | mos_tt | 3 | -40 | wcs | 80.08 | 93.99 | 17.08 | 83.72 | 441.61 |
| tt_3v3_m40c_wcs | mos_tt | 3.3 | -40 | wcs | 80.14 | 94.07 | 17.13 | 83.73 | 442.33 |
| fs_3v0_m40c_wcs | mos_fs | 3 | -40 | wcs | 80.45 | 94.14 | 16.94 | 83.58 | 441.38 |
| fs_3v3_m40c_wcs | mos_fs | 3.3 | -40 | wcs | 80.51 | 94.22 | 16.99 | 83.59 | 442.10 |
| ff_3v0_m40c_wcs | mos_ff | 3 | -40 | wcs | 80.52 | 94.48 | 17.47 | 83.44 | 442.10 |
| ff_3v3_m40c_wcs | mos_ff | 3.3 | -40 | wcs | 80.59 | 94.56 | 17.52 | 83.44 | 442.80 |
