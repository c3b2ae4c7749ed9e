# Sizing walk

`bugsizer size` sizes the two-stage Miller op-amp step by step as the reference lecture does (Opamp Design Process, slides 2 to 12), from a specification and a device model. The walk is written once. A device model gives it the gm/ID of each device, the aspect ratio or width for a transconductance, the matching coefficients, the gate and drain capacitances and the noise densities, so the walk has no branch on the model's name.

    bugsizer size miller --spec specs/miller.toml --model square-law --params tests/cases/lecture_params.toml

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

- M1 to M4 get two fingers a unit, with fingers of at most 15 um and at most 24 fingers per side in the pair.
- M5 gets four fingers a unit, with fingers of at most 10 um.
- M6, M7 and M8 are built from one unit, a split of M8 chosen so that M6 and M7 are whole multiples of it within 2%.
- CC is made of square cmim units of at most 5 pF (1.5 fF/um2 and 40 aF/um of edge), and RC is one straight rppd 4 um wide (260 ohm per square and the heads).

The design point also records the walk's predictions and every hypothesis with its found value, limit, margin and status.
