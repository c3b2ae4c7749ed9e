# Sizing walk

`bugsizer size` sizes the two-stage Miller op-amp step by step as the reference lecture does (Opamp Design Process, slides 2 to 12), from a specification and a device model. The walk is written once. A device model gives it the gm/ID of each device, the aspect ratio or width for a transconductance, the matching coefficients, the gate and drain capacitances and the noise densities, so the walk has no branch on the model's name.

    bugsizer size miller --spec specs/miller.toml --model square-law --params tests/cases/lecture_params.toml
    bugsizer size miller --spec specs/miller.toml --model gmid

## Specification and choices

specs/miller.toml holds the specification that the walk reads, each value with its unit (`"10 MHz"`, `"1 mV"`). A missing or unknown key, a number without its unit or with the wrong one, and an impossible value (a negative GBW, a supply above the 3.3 V rating, a common mode outside the lowest supply vdd_min) are refused with the key named. Every range has a value on each bound that must load and one just past it that must fail in tests/test_spec.py. The design-point reader refuses, with the device named, an HV MOS length outside the models' range (at least 0.40 um for the PMOS and 0.45 um for the NMOS, at most 10 um).

| key | value | meaning |
|---|---|---|
| gbw | 10 MHz | crossing of the loop gain, CL 10 pF |
| cload | 10 pF | largest load |
| phase_margin | 60 deg | unity-gain feedback |
| offset_sigma | 1 mV | input offset sigma |
| supply_current | 500 uA | IBIAS included |
| vdd, vdd_min | 3.3 V, 3.0 V | supply range |
| input_common_mode | 1.65 V | VDD/2 |

The walk's free choices sit apart from the specification, with the model's parameters: the overdrives (or gm/ID), the second-pole ratio, CC against CL, the GBW margin and crossover factor, the length rules, the reference current and the limit of the hypothesis checks. tests/cases/lecture_params.toml holds the lecture's process table (slide 1) and its choices (slides 2 to 8). Those parameters serve only as an arithmetic check of the walk, never as a pass mark for the SG13G2 design. The slides give no temperature for the noise, and 290 K reproduces the thermal noise density of slide 12 (4.5e-17 V2/Hz) and its flicker corner.

## Steps

- Offset (slides 2 to 4). The pair and mirror coefficients A and B come from the threshold and current-factor matching at each device's overdrive, the mirror term scaled by (gm3/gm1) squared. The area split that minimises the total gate area for the specified sigma is (WL)3/(WL)1 = root(B/A), with (WL)1 = (A + root(A B)) / sigma squared.
- GBW and second pole (slide 5). gm1 = 2 pi GBW CC divided by the crossover factor, with the GBW margin, and gm5 = ratio x 2 pi GBW CL.
- Sizes (slides 6 to 8). The aspect ratios follow from gm and the overdrive. W and L of M1 and M3 come from their areas, M5 takes L5 = L3, M6 has the overdrive of M5, and M7 mirrors M6 at I0. M8 equals M7.
- Currents, RC and slew rate (slides 9, 10, 12). I1 = gm1 / (gm/ID), I5 = gm5 / (gm/ID), IB = I0, RC = 1/gm5, SR = I0/CC.
- Hypotheses (slide 11). C1 = CGS5 + CDB2 + CDB4 against CC and C2' = CDB5 + CDB6 against CL, each at most a fifth in the lecture's choices. A hypothesis over its limit is printed as FAILED with its margin and recorded in the design point, which is written all the same, and the exit status stays 0 (design review R2), so that a bad rule reaches simulation and fails a row there.
- Noise (slide 12). The thermal density at the input is 2 (i1 + i3) / gm1 squared with i = (8/3) k T gm, and the flicker coefficient 2 (Nfp / (W1 L1) + (gm3/gm1) squared Nfn / (W3 L3)). Their ratio is the flicker corner.

## The reference example

The walk with the lecture's parameters, printed by the command above at commit 98900a0, beside the values of the slides. tests/test_walk.py holds every one of them within 2%.

| step | symbol | walk | reference | unit | slide |
|---|---|---|---|---|---|
| pair offset coefficient | A | 74.5 | 74.5 | mV2 um2 | 3 |
| mirror offset coefficient | B | 10.28 | 10.3 | mV2 um2 | 3 |
| gm3/gm1 | F | 0.3333 |  |  | 3 |
| optimum area ratio (WL)3/(WL)1 | a | 0.3714 | 0.37 |  | 4 |
| (WL)1 | WL1 | 102.2 | 102 | um2 | 4 |
| (WL)3 | WL3 | 37.95 | 38 | um2 | 4 |
| Miller capacitor | CC | 10 | 10 | pF | 5 |
| gm5 from the second pole | gm5 | 1.885 | 1.88 | mS | 5 |
| gm1 from the GBW | gm1 | 0.6283 | 0.63 | mS | 5 |
| gm3 | gm3 | 0.2094 | 0.21 | mS | 6 |
| W/L of M1 | W/L1 | 125.7 | 126 |  | 6 |
| W/L of M3 | W/L3 | 2.909 | 2.92 |  | 6 |
| W/L of M5 | W/L5 | 26.18 | 26.1 |  | 6 |
| W1 | W1 | 113.3 | 114 | um | 7 |
| L1 | L1 | 0.9017 | 0.9 | um | 7 |
| W3 | W3 | 10.51 | 10.5 | um | 7 |
| L3 | L3 | 3.612 | 3.6 | um | 7 |
| L5 = L3 | L5 | 3.612 | 3.6 | um | 7 |
| W5 | W5 | 94.56 | 94 | um | 7 |
| I1 | I1 | 31.42 |  | uA | 9 |
| tail current I0 | I0 | 62.83 | 63 | uA | 9 |
| second-stage current I5 | I5 | 282.7 | 282 | uA | 9 |
| W/L of M6 | W/L6 | 125.7 | 125 |  | 8 |
| W/L of M7 | W/L7 | 27.93 | 28 |  | 8 |
| W6 | W6 | 453.9 | 450 | um | 8 |
| W7 | W7 | 100.9 | 101 | um | 8 |
| L6 = L7 = L5 | L7 | 3.612 | 3.6 | um | 8 |
| reference current IB = I0 | IB | 62.83 | 63 | uA | 9 |
| total supply current | IDD | 408.4 | 408 | uA | 9 |
| RC = 1/gm5 | RC | 530.5 | 532 | ohm | 10 |
| CGS5 | CGS5 | 1.412 | 1.4 | pF | 11 |
| CDB2 | CDB2 | 0.2448 | 0.246 | pF | 11 |
| CDB4 | CDB4 | 0.02269 | 0.023 | pF | 11 |
| C1 = CGS5 + CDB2 + CDB4 | C1 | 1.679 | 1.67 | pF | 11 |
| C2' = CDB5 + CDB6 | C2' | 1.185 | 1.17 | pF | 11 |
| thermal noise density | SVth | 4.531e-17 | 4.5e-17 | V2/Hz | 12 |
| thermal noise | vn | 6.732 | 6.7 | nV/rtHz | 12 |
| flicker coefficient | kF | 7.428e-12 | 7.4e-12 | V2 | 12 |
| flicker corner | fk | 163.9 | 165 | kHz | 12 |
| slew rate I0/CC | SR | 6.283 | 6.3 | V/us | 12 |

| hypothesis | assumed | found | limit | margin | status | slide |
|---|---|---|---|---|---|---|
| first-stage node | C1 small beside CC | 0.168 | 0.200 | +16% | holds | 11 |
| second-stage load | C2 = CL | 0.118 | 0.200 | +41% | holds | 11 |

## Design point

The walk writes build/miller/design.toml, the interface read by the netlist writer and the layout generator. The devices are drawn from the walk's widths and lengths on the kit's 10 nm grid and minimum lengths:

- M1 to M4 get two fingers a unit and an even number of units per side, so that both rows of a common-centroid array hold as many units of each side, with fingers of at most 15 um and at most 24 fingers per side in the pair.
- M5 gets four fingers a unit, with fingers of at most 10 um.
- M6, M7 and M8 are built from one unit, a split of M8 chosen so that M6 and M7 are whole multiples of it within 2%.
- CC is made of square cmim units of at most 5 pF (1.5 fF/um2 and 40 aF/um of edge), and RC is one straight rppd 4 um wide (260 ohm per square and the heads).

The design point also records the walk's predictions and every hypothesis with its found value, limit, margin and status. Under [prediction.walk] it keeps the walk's own textbook figures (GBW gm1/(2 pi CC), second pole gm5/(2 pi CL), the phase margin and zero they give, I0/CC, the input noise at 1 MHz, the supply current and the offset sigma), which are all a model without corners predicts. A model with corners adds the loop model's figures at each corner, with I0/CC at the corner's CC and the input noise at 1 MHz from the tables' drain noise of M1 to M4 at the corner's bias. `bugsizer verify` compares either set with simulation (doc/verify.md).

## The gm/ID walk on SG13G2

With `--model gmid` the same walk reads the device tables of every locked corner (doc/characterise.md) and the fitted mismatch coefficients instead of a process table. Its choices are in specs/miller-gmid.toml, which the command reads unless `--params` names another file.

| choice | value | why |
|---|---|---|
| gm/ID of M1, M3 and M6 to M8 at tt | 16, 9, 8 | pair in moderate inversion, mirror low for offset, sources with headroom |
| lengths | 0.45 to 4 um, the ten tabled ones | the area optimum takes the shortest tabled length that gives at least its area |
| L5, L6 to L8 | 0.8 um, 1 um | M5 short so that C1 stays small; its density is the one that gives VGS5 = VGS3 at tt (review R3) |
| second-pole ratio | 2.5, held at every corner | the lecture's 3 held at ff costs 65 uA more, and the loop model gives 65.6 deg at sf_hot with 2.5 |
| phase margin target | the limit and 4.5 deg, on the loop model at every corner and load | extraction with the kit's pre_layout flag restored took up to 1.9 deg off the loop model's figure, and 2.5 deg more is kept (section Phase margin target) |
| GBW margin | 15% at the slow corner, CC at that corner's section | review R1 asks 10%; the extraction and the pre_layout flag take 2% to 3%, and the first block built with 10% reached only 10.73 MHz at ss under the earlier loop model, which read 3% high (design note, Attempts) |
| crossover factor | from the loop model at the slow corner | 0.93 on the first pass only |
| RC | 1.2 times the rule of review R8 and R9 | |
| designed sigma | 0.8 mV (review R7) | |
| headroom | 100 mV above VDSAT at 3.0 V and inputs of 1.5 V and 1.65 V | |
| supply margin | 2% of the limit | kept for the drawing and the extraction; the prediction meets the supply bench within 0.01% |

The model looks every device up at its own terminal voltages: N1 at VGS3, N2 at VGS5, OUT at the common mode, and the pair's source at the common mode plus VSG1 with its bulk at VDD, so the pair sees its real source-bulk voltage (review R5). A device is sized at its slowest corner, the one where its gm/ID at the chosen current density is least. gm1 is sized for the GBW at the corner where the loop model's GBW is least (ss), with CC at that corner's capacitor section and the crossover factor that the loop model finds there. gm5 comes from the second-pole rule with the device load on OUT added to CL, scaled until the rule holds at every corner and the loop model's phase margin reaches its target at every corner and load (section Phase margin target). The offset takes the threshold and current-factor coefficients fitted per instance, and the width and length draws of each unit at its own bias, the length draw's current change taken from the slope of ln ID against ln L between neighbouring tabled lengths.

The loop model (bugsizer/loop.py) solves the small-signal core at N1, N2, NZ, OUT and IBIAS exactly, with the mirror doublet and the diode's charge partition, the feedforward of M1 and M4 through cdg, RC and CC, Cgd5, the gates of M1 on OUT, the bias line that OUT drives through Cgd6, and CL, at every corner with the rppd and cmim simulated at that corner's sections and temperature. C1, C2, CC at the slow corner, the crossover factor, RC (carried as RC times gm5, so that it follows gm5 within a pass) and the offset draws go back into the next pass of the walk until they settle within 0.1% (section Settling). tests/test_loop.py holds the loop model against a linear SPICE circuit of the same elements in the loop bench within 0.04% and 0.004 deg.

### Loads

Every rule, hypothesis and prediction that depends on the load takes the specification's CL: CC = CL, the second-pole rule and its reach, the compensation and phase margin rows, the crossover factor and the GBW. The phase margin is also judged at 1 pF, the light load of the locked row. The design point records both as `loads_pf` in its [design] table, and `bugsizer verify` runs the loop bench at those loads and the open-loop, slew and transimpedance runs at the heavier one. A typed point without the record, such as the hand point, is taken at the locked 1 pF and 10 pF.

### Settling

The area optimum picks the shortest tabled length that gives the pair and the mirror their gate area. The width and length draws shrink as the length grows, and the area left for the threshold terms grows with them, so a specification can make the choice alternate. GBW 20 MHz with CL 10 pF does it: at 0.45 um and 1.5 um the draws take 0.57 mV and the next pass needs the area of 0.5 um and 2 um, where the draws take only 0.45 mV and the pass after returns to the shorter lengths. A pass whose lengths return to those of an earlier pass, with other lengths between, has entered such a cycle. From then on we hold L1 and L3 at the longest of the cycle, because that state meets the offset budget with its own draws while the shorter one does not. The design point records the held lengths and the pass that held them (held_l1_um, held_l3_um). A walk that has not settled after 20 passes is refused with the figures that still moved, and no design point is written.

### Phase margin target

gm5 is raised above the second-pole rule where the loop model's least phase margin over the corners and both loads falls under the limit plus pm_margin_deg. The step is half a Newton step on the slope of that margin against the size of the second stage, with M5 and M6 grown at their densities and RC following 1/gm5, and at most a factor of 2 either way. The loop model reads the phase margin 0.6 to 0.8 deg under the loop bench at schematic level (doc/verify.md). On four extracted blocks with the pre_layout flag restored (design review R10) the least phase margin lay 0.7 to 1.9 deg under the loop model's, so the target is the limit and 4.5 deg, which keeps about 2.5 deg after extraction. On specs/miller.toml the rule alone leaves 65.6 deg, so the target changes nothing there. With CL 5 pF the mirror doublet sits near three times the GBW and the rule alone leaves 61.0 deg, so the target grows gm5.

### Supply current

The supply row is the worst corner of IB plus M6 and M7 mirrored from M8 by their drawn unit counts at their own VDS (the table's current density at VSG8 and the device's VDS, against M8's), plus the trim DAC. It is held to the limit less supply_margin (2%), so that no point is sized to its limit by a hair. On the walk's point the prediction meets the supply bench within 0.01% at tt and sf_hot (tests/test_gmid_walk.py). The walk's plain sum IB + I0 + I5 read 1.4% low on a point sized for GBW 20 MHz and 1000 uA at commit 3f7c8b8 (985.4 uA against 998.9 uA after extraction), because its M7 was drawn 1.2% wider than asked and its M6 saw a larger VDS than M8.

### Other specifications

Three specifications of our own in tests/cases try the walk away from specs/miller.toml, each with every other figure as there. `make cases` walks each into build/cases, draws it, judges it with `signoff run --only drc,lvs,pex,spec` in a configuration of its own (doc/cases.py makes it from signoff/miller.toml and a limits table from the locked one with the case's GBW, loads and supply current) and runs the pre_layout check at the case's loads. The rows residual_offset_hot and residual_offset_cold are left out of those tables, because no bench prints them yet. These runs are outside CI and their verdict counts for nothing.

| case | GBW | CL | supply limit | passes | held lengths | I0, I5 (uA) | hypotheses FAILED |
|---|---|---|---|---|---|---|---|
| spec_gbw5_cl5 | 5 MHz | 5 pF | 250 uA | 9 | none | 33.6, 91.5 | mirror pole at ff, trim unit (3.1% against 2.5%) |
| spec_gbw10_cl20 | 10 MHz | 20 pF | 1000 uA | 9 | L1 0.5 um, L3 2 um from pass 3 | 270.3, 606.4 | none |
| spec_gbw20_cl10 | 20 MHz | 10 pF | 1400 uA | 11 | L1 0.5 um, L3 2 um from pass 3 | 276.5, 1049.8 | mirror pole at ff |

`make case-gbw5_cl5 case-gbw10_cl20` and `make case-gbw20_cl10` on the sources of commit 67da90e gave the figures below: each row's worst over the locked corners, both loads and the 40 samples, where it fell, its margin, and the walk's prediction there. drc, lvs and pex passed on all four cells of every case.

| row | limit | 5 MHz, 5 pF | 10 MHz, 20 pF | 20 MHz, 10 pF |
|---|---|---|---|---|
| gbw at ss (MHz) | the case's GBW | 5.691 (+13.8%), walk 5.749 | 11.57 (+15.7%), walk 11.50 | 23.78 (+18.9%), walk 23.00 |
| gbw with pre_layout=1 (MHz) | the same | 5.647 | 11.38 | 23.11 |
| phase_margin at sf_hot, CL of the case (deg) | at least 60 | 63.43, walk 64.53 | 66.20, walk 66.24 | 64.84, walk 64.52 |
| phase_margin with pre_layout=1 (deg) | at least 60 | 62.29 | 65.40 | 63.22 |
| dc_gain at ff_hot (dB) | at least 66 | 88.19 | 79.07 | 79.07 |
| offset_sigma over 40 samples (mV) | at most 1 | 0.800, walk 0.728 | 0.660, walk 0.679 | 0.685, walk 0.675 |
| residual_offset, worst of 40 (mV) | at most 0.5 | 0.329 | 0.323 | 0.291 |
| supply_current (uA) | the case's | 135.4 at ff, walk 135.4 | 907.3 at sf_hot, walk 905.8 | 1363 at sf_hot, walk 1360 |
| noise_1mhz, stretch (nV/rtHz) | at most 10 | 17.2 at ss, missed | 6.19 | 6.00 |

Every binding row is met at every corner in all three. Where the margin went:

- Phase margin is the tightest row of the light load, 2.29 deg over with the flag restored at 5 pF. There the mirror doublet sits near three times the GBW, gm5 is set by the phase margin target and not by the second-pole rule, and the extraction took 2.2 deg off the loop model's figure, the most of any point. At 20 pF the extraction took under 1 deg.
- The supply current of the 20 MHz case is 2.6% under its limit, just over the walk's 2% margin, because gm5 grows with the target there too. The limit of that case was set for it, and the walk would flag a limit under 1388 uA as a FAILED hypothesis.
- The 5 MHz case runs its pair on 17 uA a side, so the input noise of its first stage is 17 nV/rtHz at ss, past the stretch row's 10. Its trim unit carries 0.08 uA and matches to 3.1% even at 4 um, over the 2.5% the walk asks, and its residual is still 0.17 mV inside the limit.
- The offset sigma of the 5 MHz case read 0.800 mV over 40 samples against 0.728 mV predicted, within the 11% scatter of a 40-sample sigma (design review R7).

The walk below was printed by `bugsizer size miller --spec specs/miller.toml --model gmid` on the sources of commit 64ebe21, with the 10% GBW margin it had then. With 15% the block draws 451.9 uA and predicts 11.50 MHz at ss (design note, Design point).

| step | symbol | value | unit | slide |
|---|---|---|---|---|
| pair offset coefficient | A | 43.7 | mV2 um2 | 3 |
| mirror offset coefficient | B | 32.4 | mV2 um2 | 3 |
| gm3/gm1 | F | 0.5679 |  | 3 |
| optimum area ratio (WL)3/(WL)1 | a | 0.861 |  | 4 |
| sigma left for the area terms | sA | 0.729 | mV | 4 |
| (WL)1 | WL1 | 153 | um2 | 4 |
| (WL)3 | WL3 | 131.7 | um2 | 4 |
| Miller capacitor | CC | 10 | pF | 5 |
| device load on OUT at the slow corner | C2d | 0.2651 | pF | 5 |
| gm5 factor for the rule at the worst corner | s5 | 1.369 |  | 5 |
| gm5 from the second pole | gm5 | 2.429 | mS | 5 |
| CC at the slow corner | CCs | 11 | pF | 5 |
| crossover factor at the slow corner | k | 0.9356 |  | 5 |
| gm1 from the GBW | gm1 | 0.8127 | mS | 5 |
| gm3 | gm3 | 0.4616 | mS | 6 |
| W/L of M1 | W/L1 | 524.2 |  | 6 |
| W/L of M3 | W/L3 | 35.45 |  | 6 |
| W/L of M5 | W/L5 | 190 |  | 6 |
| W1 | W1 | 314.5 | um | 7 |
| L1 | L1 | 0.6 | um | 7 |
| W3 | W3 | 70.91 | um | 7 |
| L3 | L3 | 2 | um | 7 |
| L5, short with VGS5 = VGS3 | L5 | 0.8 | um | 7 |
| W5 | W5 | 152 | um | 7 |
| I1 | I1 | 63.13 | uA | 9 |
| tail current I0 | I0 | 126.3 | uA | 9 |
| second-stage current I5 | I5 | 294.6 | uA | 9 |
| W/L of M6 | W/L6 | 383.3 |  | 8 |
| W/L of M7 | W/L7 | 164.3 |  | 8 |
| W6 | W6 | 383.3 | um | 8 |
| W7 | W7 | 164.3 | um | 8 |
| L6 = L7 = L8 | L7 | 1 | um | 8 |
| reference current IB | IB | 10 | uA | 9 |
| total supply current | IDD | 430.8 | uA | 9 |
| RC typical, 1.2 times the rule | RC | 538.2 | ohm | 10 |
| CGS5 | CGS5 | 0.3724 | pF | 11 |
| CDB2 | CDB2 | 0.1246 | pF | 11 |
| CDB4 | CDB4 | 0.04725 | pF | 11 |
| C1 = CGS5 + CDB2 + CDB4 | C1 | 0.5443 | pF | 11 |
| C2' = CDB5 + CDB6 | C2' | 0.2511 | pF | 11 |
| thermal noise density | SVth | 6.446e-17 | V2/Hz | 12 |
| thermal noise | vn | 8.029 | nV/rtHz | 12 |
| flicker coefficient | kF | 9.571e-12 | V2 | 12 |
| flicker corner | fk | 148.5 | kHz | 12 |
| slew rate I0/CC | SR | 12.63 | V/us | 12 |

Predictions at every locked corner (GBW and phase margin with CL 10 pF unless marked 1p, the zero negative in the left half-plane):

| corner | gm1_ms | gm5_ms | gbw_mhz | pm_deg | pm_1p_deg | gbw_1p_mhz | dc_gain_db | second_pole_mhz | zero_mhz | mirror_pole_mhz | rc_ohm | cc_pf | idd_ua | offset_sigma_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.011 | 3.014 | 15.02 | 76.68 | 93.02 | 15.82 | 82.11 | 42.48 | -77.47 | 89.71 | 537.2 | 9.999 | 430.8 | 0.7508 |
| ss | 0.8128 | 2.429 | 11 | 76.23 | 90.98 | 11.49 | 81.75 | 34.4 | -77.11 | 75.45 | 599.3 | 11 | 430.8 |  |
| ff | 1.191 | 3.467 | 19.39 | 74.47 | 92.77 | 20.7 | 82.12 | 48.49 | -91.41 | 98.13 | 481.9 | 8.999 | 430.8 |  |
| ss_bcs | 0.8128 | 2.429 | 13.03 | 67.65 | 84.67 | 13.84 | 81.75 | 34.07 | -216.8 | 75.45 | 493.2 | 9.005 | 430.8 |  |
| ff_hot | 0.8436 | 2.533 | 13.53 | 68.44 | 85.47 | 14.36 | 81.2 | 35.52 | -179.4 | 75.96 | 493.2 | 9.005 | 430.8 |  |
| sf_hot | 0.839 | 2.456 | 13.42 | 67.53 | 84.85 | 14.28 | 81.61 | 34.52 | -205.2 | 76.07 | 493.2 | 9.005 | 430.8 |  |

Every one of the 57 hypothesis rows holds. The tightest of each kind:

| hypothesis | corner | found | limit | margin |
|---|---|---|---|---|
| compensation rule, second pole against the GBW | ff | 2.500 | 2.5 | +0%, sized to it |
| phase margin, CL 10 pF (deg) | sf_hot | 67.53 | 60 | +13% |
| phase margin, CL 1 pF (deg) | ss_bcs | 84.67 | 60 | +41% |
| zero, RC against 1/gm5 (ohm) | ss_bcs, and the rule at res_bcs, 125 C | 493.2 | 411.7 | +20% |
| saturation at 3.0 V, input 1.65 V (V) | ss, M7 | 0.279 | 0.100 | +179% |
| mirror pole against the GBW | ff | 5.06 | 3 | +69% |
| first-stage node, C1/CC | ff | 0.062 | 0.2 | +69% |
| second-stage load, C2'/CL | ss | 0.027 | 0.2 | +87% |
| offset sigma at tt (mV) | tt | 0.751 | 0.8 | +6% |
| supply current (uA) | | 430.8 | 500 | +14% |

### Beside the hand point

| | hand point | gm/ID walk |
|---|---|---|
| supply current | 440 uA (I0 130, I5 300) | 431 uA (I0 126, I5 295) |
| pair, per side | 420 um x 0.7 um, 294 um2 | 314.6 um x 0.6 um, 189 um2 |
| mirror, per side | 120 um x 2 um, 240 um2 | 70.9 um x 2 um, 142 um2 |
| M5 | 272 um x 0.8 um | 152 um x 0.8 um |
| RC typical | 432 ohm | 538 ohm |
| predicted offset sigma at tt | 0.61 mV | 0.75 mV |
| predicted GBW at ss | 11.5 MHz (first order) | 11.0 MHz (loop model) |
| least phase margin, CL 10 pF | 65.38 deg at sf_hot after extraction | 67.5 deg at sf_hot predicted at schematic level |

The walk spends less gate area than the hand point, because it sizes the offset to the designed 0.8 mV with the least area, where the hand point kept the pair long and wide. It draws 9 uA less, and keeps gm5 lower (2.43 mS at ss against 3.03 mS) with a larger RC, which the rule allows because 1/gm5 rises with it. 
### Trim DAC

When the choices name an LSB (trim_lsb_mv, trim_unit_sigma and trim_range_sigmas in specs/miller-gmid.toml), the walk sizes the trim DAC on its settled point (bugsizer/dac.py). The specification must then give residual_offset.

- The unit source carries half an LSB referred to the input, LSB x gm1 / 2 at tt, with the bias diode's VSG and the drain about 0.55 V (one switch drop) above N1.
- Its length is the shortest tabled length whose unit matches to trim_unit_sigma, with the sigma taken from the same fitted mismatch coefficients as the offset budget (threshold term times gm/ID, the current factor and the width and length draws). The width comes from the table's current density, and is then scaled once by an ngspice run of the unit itself, because a unit this narrow carries more current per width than the wide table device.
- The LSB, the range and the DAC's current are predicted at every corner from a run of the unit there, and the supply row counts the DAC.
- The switches (1 um by 0.45 um) and the inverters (PMOS 1 um, NMOS 0.5 um, both 0.45 um) are fixed, since they carry no matched current.

The walk prints four more hypotheses:

| hypothesis | rule | walk's point |
|---|---|---|
| trim unit | sigma of one unit's current at most trim_unit_sigma (2.5%) | 1.92% |
| trim step | greatest step at 3 sigma at most twice residual_offset (1.0 mV) | 0.738 mV, code 7 to 8 |
| trim monotonic | least step at 3 sigma at least half an LSB | 0.469 mV against 0.302 mV, code 7 to 8 |
| trim range | half range at least 4 designed offset sigmas | 4.53 mV against 3.20 mV |

The step from code c to c + 1 moves 2^(k+1) - 1 units between N1 and N2, where k is the bit that rises, so the mid-code step (7 to 8, all 15 units) has the widest spread and is both the greatest and the least step. With a unit of 1.41 um by 3 um (0.317 uA at tt), the walk's point has an LSB of 0.604 mV at tt (0.498 mV at ff, 0.769 mV at ss), and the DAC draws 4.8 uA. These are the figures of `make design` on the sources of commit 90ec39e.

### Predictions against simulation

tests/test_gmid_walk.py runs the walk once, writes its netlist and simulates the schematic of its own design point. The figures below were printed by `.venv/bin/pytest -q -s tests/test_gmid_walk.py` on the sources of commit 64ebe21, with the test file before it was committed (34 passed, 1 xfailed, 116 s).

| prediction | against | bound | error |
|---|---|---|---|
| gm1 at every locked corner | the sum over the pair's units in the follower's operating point | 3% | +0.8% to +1.1% |
| gm5 at every locked corner | the same for M5 | 3% | -0.5% to -0.8% |
| gm5 at tt and ss (review R9) | M5 alone at I5 and VDS = VDD/2 | 3% | under 0.1% |
| GBW at tt, ss and ff, CL 1 pF and 10 pF | the loop bench | 3% | +2.8% to +2.9% |
| phase margin, same corners and loads | the loop bench | 2 deg | +0.6 to +1.8 deg, and +2.11 deg at ff with 1 pF (xfail, tests/misses.md) |
| DC gain at tt | the open-loop bench | 1 dB | -0.09 dB |
| offset sigma at tt (review R7) | 200 mismatch samples, seeds 1001 to 1200 | 10% | -4.0% (0.751 against 0.782 mV) |
| VDS - VDSAT of every device at ss, 3.0 V, inputs 1.5 V and 1.65 V (review R5) | the follower's operating point | 30 mV | at most 2.7 mV |
| the pair's source-bulk voltage, same conditions | the same | 30 mV | under 1 mV |

The simulated VGS5 lies within 16 mV of VGS3 at every corner (review R3, 20 mV), and the predicted GBW at ss is 11.003 MHz (review R1). The loop model reads the GBW 2.8% to 2.9% high everywhere, so the bench puts the walk's point at 10.69 MHz at ss, and a third of review R1's margin goes to that error. Its cause is not found yet: gm1 is 1% high and the pair's tail is taken as AC ground.
