# Predictions against simulation

`bugsizer verify` simulates a design point and sets every prediction of its walk beside the simulated value. It is a design tool. It signs nothing off, and CI does not gate on its errors, but a run that fails makes it exit with status 1 and prints FAILED in place of the value.

| quantity | simulated by | predicted by the gm/ID walk | predicted by the square-law walk |
|---|---|---|---|
| gm1, gm5 | follower operating point on the schematic, the units' gm summed | tables at the corner's bias | gm from the GBW and the second-pole rule |
| GBW, phase margin, CL 1 pF and 10 pF | loop bench | loop model at the corner | gm1/(2 pi CC), 90 deg less the second pole's lag (CL 10 pF only) |
| DC gain | open-loop bench | loop model | none |
| second pole, zero | rational fit to the transimpedance from N2 to OUT | closed forms of the loop model | gm5/(2 pi CL), no zero with RC = 1/gm5 |
| mirror pole | one-pole fit to the impedance of N1 with N2 held | gm3/(2 pi cm) | none |
| supply current | supply bench | IB + I0 + I5 | IB + I0 + I5 |
| slew rate, CL 10 pF | slew bench, the smaller edge | I0/CC with CC at the corner | I0/CC |
| input noise at 1 MHz | noise bench | drain noise of M1 to M4 from the tables, thermal and flicker | 8kT/3 gm and the flicker coefficient |
| offset sigma | mismatch samples at tt, follower operating point | area and draw terms of the fitted mismatch | the designed sigma |

The square-law walk has no corners, so its one set of predictions stands against every corner. Errors are simulated minus predicted: a difference for degrees and decibels, a ratio otherwise.

The second pole and the zero can't be read off the loop gain, because the mirror doublet near 90 MHz and the RC pole trade places with them in any fit of it. verify therefore injects an AC current into N2 with the loop closed at DC only and fits the transimpedance to OUT with three poles and two zeros, which is the exact order of the nodes N2, NZ and OUT. The zeros are where gm5 equals the admittance of CC with RC beside Cgd5, one in each half-plane, and the nearer is the compensation zero. The fit spans 1 Hz to 1 GHz and must match within 1 dB and 5 deg, or the quantity fails. On the real core it matches within 0.14 dB and 0.65 deg, and on the square-law point within 2.7 deg. tests/test_verify.py holds the fit to the exact roots of the nodal matrix of tests/cases/small_signal_miller.spice within 1%.

## The two design points

Both points are sized from specs/miller.toml and simulated at schematic level by `make verify`, which runs

    bugsizer verify build/miller --corners tt,ss,ff --mc 40 --seed 11 --extracted ''
    bugsizer verify build/square --corners tt,ss,ff --mc 40 --seed 11 --extracted ''

on the sources of commit b63b1f0. build/miller is the gm/ID walk's point, the block that is signed off. build/square is the lecture's square-law walk (Opamp Design Process, slides 2 to 11) with SG13G2 parameters fitted from our tables at the gm/ID walk's bias by `make square-params`: mu Cox and VT from a line of the square root of ID against VGS over 0.3 V above the bias (91.1 uA/V2 and 0.587 V for the NMOS at 2 um, 24.6 uA/V2 and -0.863 V for the PMOS at 0.6 um), the matching and flicker coefficients from the fitted mismatch and the tables, and the overdrives 2/(gm/ID) of the gm/ID walk's choices (tests/cases/sg13g2_square_law.toml). The square-law point takes 275.7 uA against 452.3 uA, because it sizes for exactly 10 MHz at one typical corner where the gm/ID walk sizes for 11.5 MHz at ss.

Each cell reads predicted / simulated / error.

| quantity | tt, gm/ID walk | tt, square law | ss, gm/ID walk | ss, square law |
|---|---|---|---|---|
| gm1 (mS) | 1.057 / 1.042 / -1.4% | 0.6283 / 0.5467 / -13.0% | 0.8503 / 0.8373 / -1.5% | 0.6283 / 0.4441 / -29.3% |
| gm5 (mS) | 3.170 / 3.188 / +0.6% | 1.885 / 1.687 / -10.5% | 2.554 / 2.566 / +0.5% | 1.885 / 1.369 / -27.4% |
| GBW, CL 10 pF (MHz) | 15.69 / 15.20 / -3.1% | 10.00 / 7.913 / -20.9% | 11.50 / 11.13 / -3.2% | 10.00 / 5.903 / -41.0% |
| GBW, CL 1 pF (MHz) | 16.53 / 16.00 / -3.2% | none / 8.368 | 12.01 / 11.62 / -3.3% | none / 6.191 |
| phase margin, CL 10 pF (deg) | 76.43 / 75.72 / -0.71 | 71.57 / 64.58 / -6.98 | 76.01 / 75.49 / -0.53 | 71.57 / 65.36 / -6.20 |
| phase margin, CL 1 pF (deg) | 92.69 / 90.92 / -1.77 | none / 80.03 | 90.70 / 89.24 / -1.46 | none / 79.45 |
| DC gain (dB) | 82.11 / 82.16 / +0.05 | none / 90.18 | 81.75 / 81.81 / +0.06 | none / 89.52 |
| second pole (MHz) | 44.42 / 46.43 / +4.5% | 30.00 / 23.68 / -21.1% | 35.98 / 38.34 / +6.6% | 30.00 / 19.22 / -35.9% |
| zero (MHz, negative in the left half-plane) | -81.28 / -71.46 / -12.1% | none / +95.14 | -80.94 / -71.92 / -11.1% | none / +62.83 |
| supply current (uA) | 451.9 / 452.3 / +0.1% | 272.8 / 275.7 / +1.1% | 451.9 / 451.7 / -0.0% | 272.8 / 275.6 / +1.0% |
| slew rate, CL 10 pF (V/us) | 13.21 / 11.24 / -14.9% | 7.854 / 6.938 / -11.7% | 12.01 / 10.30 / -14.2% | 7.854 / 6.388 / -18.7% |
| input noise at 1 MHz (nV/rtHz) | 6.997 / 6.652 / -4.9% | 8.752 / 9.546 / +9.1% | 9.004 / 8.676 / -3.6% | 8.752 / 12.43 / +42.0% |

| quantity | ff, gm/ID walk | ff, square law |
|---|---|---|
| gm1 (mS) | 1.246 / 1.229 / -1.4% | 0.6283 / 0.6388 / +1.7% |
| gm5 (mS) | 3.646 / 3.669 / +0.6% | 1.885 / 1.927 / +2.2% |
| GBW, CL 10 pF (MHz) | 20.26 / 19.65 / -3.0% | 10.00 / 10.10 / +1.0% |
| phase margin, CL 10 pF (deg) | 74.19 / 73.29 / -0.90 | 71.57 / 61.76 / -9.81 |
| phase margin, CL 1 pF (deg) | 92.41 / 90.28 / -2.13 | none / 78.99 |
| second pole (MHz) | 50.68 / 53.32 / +5.2% | 30.00 / 26.57 / -11.4% |
| zero (MHz) | -95.84 / -84.08 / -12.3% | none / +115.8 |
| slew rate, CL 10 pF (V/us) | 14.68 / 12.29 / -16.3% | 7.854 / 7.543 / -4.0% |
| input noise at 1 MHz (nV/rtHz) | 5.661 / 5.336 / -5.8% | 8.752 / 7.674 / -12.3% |

The offset over 40 mismatch samples at tt (seeds 11 to 50):

| design point | predicted sigma (mV) | simulated sigma (mV) | error | mean (mV) |
|---|---|---|---|---|
| gm/ID walk | 0.7306 | 0.5958 | -18.4% | -0.056 |
| square law | 1.0 | 1.257 | +25.7% | -0.380 |

A sigma of 40 samples scatters by about 11%, and the gm/ID walk's prediction lies within 4% of 200 samples with other seeds (tests/test_gmid_walk.py), so the -18% here is mostly the draw.

After `make signoff`, the extracted netlist is newer than the design point, and `bugsizer verify build/miller --corners tt` (sources of commit b63b1f0) ran the benches on it. Its loop, open-loop, supply, slew and noise figures equal those that `signoff run` reported at tt to the printed digits (15.24 MHz, 75.03 deg, 82.13 dB, 452.8 uA, 11.45 V/us, 6.665 nV/rtHz), so verify's bench path and the sign-off agree. The extraction moves the second pole to 44.23 MHz (-0.4% against the prediction) and the zero to -69.6 MHz.

## What the square law gets wrong on this kit

- The pair runs at gm/ID 16 in moderate inversion, where the square law's gm = 2 ID/Vov overstates gm1 by 13% at tt. The simulated pair reaches gm/ID 13.7 at that current.
- The square law has no corners. At ss (125 C, 3.0 V) mobility falls and gm1 and gm5 are 29% and 27% under the prediction, so the GBW is 41% short of the specification's 10 MHz, a failed row that the walk can't see. The gm/ID walk sizes at the slowest corner and is within 1.5% on both gm at every corner.
- The second pole rule of slide 5 places it at 3 GBW with CL alone. The simulated second pole is 21% to 36% lower, because gm5 is low and C2 and C1 load it. The phase margin comes out 6 to 10 deg under the textbook 71.6 deg, still over 60 deg on this point.
- RC = 1/gm5 from the predicted gm5 is smaller than 1/gm5 of the real device, so the zero lands in the right half-plane (+63 to +116 MHz) where the walk put it at infinity. The gm/ID walk sizes RC from the largest 1/gm5 over the corners and keeps the zero in the left half-plane.
- The square law has no output conductance, so it predicts no DC gain at all. The gm/ID walk's is within 0.06 dB.
- The input noise is 9% over the prediction at tt and 42% at ss. The thermal term goes as the temperature over gm1, and at ss the walk sees neither the 125 C nor the 29% loss of gm1, which together account for a factor of about 1.37 in density.
- The offset's area terms take the fitted coefficients, but the square law has no width and length draws, so it predicts 1.0 mV and 1.26 mV is simulated.

## What the gm/ID walk still gets wrong

- GBW 3% high at every corner. gm1 is 1.4% high, and the bias line, which the loop model then left out, takes another 2% (see The mirror node and the phase margin below). The loop model now carries the bias line and reads the GBW 0.2% to 0.7% low (see The loop model with these terms).
- The phase margin 0.5 to 2.1 deg high, most at ff with CL 1 pF. The gate of M1 in the follower accounts for it, and the mirror node for almost none (see below). The loop model now reads it 0.6 to 0.8 deg low.
- The second pole 5% to 7% low and the zero 11% to 12% too far out. The closed forms leave Cgd5 and the RC pole out. On the small-signal core of tests/test_verify.py the textbook second pole is 8% under the exact root, the same sense.
- The slew rate 14% to 16% high. The falling edge reads 13.6 V/us at tt, near I0/CC (13.2 V/us), and the rising edge 11.2 V/us. While OUT rises, the bias line moves with it through the overlap capacitance of M6, and M7 loses about 10 uA of I0 (tests/test_stretch_benches.py). The rest of the shortfall is not explained yet. The stretch row slew_rate is met with twice its limit all the same.

## The mirror node and the phase margin

Up to commit a0f66ae the loop model carried the mirror node N1 as gm3 beside cm = cgg3 + cdd3 - 2 cgd3 + cgg4 + cdd1, which puts the mirror pole at gm3/(2 pi cm) and the doublet's zero at twice it. verify measures that node on its own. It injects an AC current into N1 with the loop closed at DC only, holds N2 at AC ground with 1 F so that every capacitance on N1 goes to ground as in cm, and fits g + sC to the admittance over the decade centred on the -3 dB point. The fit must match within 5%. tests/test_mirror_pole.py checks it on N1 of tests/cases/small_signal_miller.spice (within 1%) and adds a second path, the sum over every device with a terminal on N1 of its operating-point capacitances. PSP gives the charge derivatives cxy = -dQx/dVy, which are not reciprocal, so the sum takes the block of the terminals on N1 with those signs and adds each overlap and junction once. N2 must be held, because with N2 free Cgd4 couples the high-gain node N2 back into N1, and N1 is no longer a single pole.

The walk's point of specs/miller.toml was made by `bugsizer size miller --spec specs/miller.toml --model gmid --out build/miller` and `bugsizer netlist build/miller` on the sources of commit 1c6db22. The figures below come from `bugsizer verify build/miller --corners tt,sf_hot --extracted ''` and `python doc/pm_budget.py build/miller --corners tt,sf_hot` on commit a0f66ae, at schematic level.

| quantity | tt | sf_hot |
|---|---|---|
| gm3, loop model (mS) | 0.5943 | 0.4880 |
| cm, loop model (fF) | 1054.0 | 1020.8 |
| mirror pole, loop model (MHz) | 89.73 | 76.09 |
| g of N1, fit (mS) | 0.6087 | 0.5008 |
| C of N1, fit (fF) | 866.1 | 843.3 |
| mirror pole, fit (MHz) | 111.9 | 94.52 |
| misfit of the fit | 1.05% | 0.98% |
| C of N1, operating point of every device on it (fF) | 862.1 | 838.8 |
| cm by the loop model's formula on the operating point (fF) | 993.4 | 960.7 |

The fit and the operating point's sum agree within 0.5%. The loop model's pole is 20% under the simulated one at both corners, and cm is 22% over the fitted C. Two terms make up most of the 188 fF at tt:

- The charge partition of the diode M3 (133 fF). With gate and drain tied, the node's capacitance is cgg3 + cdd3 - cgd3 - cdg3. In saturation cgd3 is little more than the overlap (23.9 fF for the four units at tt), while cdg3, which carries the drain's share of the channel charge, is 156.8 fF. The formula subtracts cgd3 twice and so keeps the difference in cm.
- The tables' capacitances (61 fF). They are characterised with one finger, where the drain junction is not shared. The drain of M1 reads 127.8 fF from the tables against 92.9 fF for the drawn units of two fingers. cgg3 and cgg4 read 2% high, and cgd3 4.4 fF high, which is the size of the NMOS gate-drain fringe that the kit's model divides by the number of fingers.

The trim DAC's switches add 1.6 fF to N1.

With the partition in cm (see The loop model with these terms), the model's pole lies 9% under the fitted one at tt and sf_hot, and tests/test_mirror_pole.py holds it within 10% there. That goal fails the old cm (20% under) and a dropped gate of M3 or M4 (40% to 80% over). A dropped drain of M1 or a partition counted twice stays inside it (6% over), so tests/test_corners.py holds each term of cm on devices whose capacitances all differ.

### Phase margin, term by term

The partition is not the whole story of the mirror. The same charge that makes cdg3 differ from cgd3 delays the drain current of M4, which is (gm4 - s cdg4) v(N1) with cdg4 near cdg3. To first order the two cancel in the phase of the mirror path. Putting the fitted node alone into the loop model (cm = C and gm3 = g - g1) raises its phase margin by 0.84 deg at CL 10 pF and 0.94 deg at CL 1 pF, away from the bench.

To find where the error lies, doc/pm_budget.py builds a nodal model of every device of the core at the follower's operating point, with all sixteen charge derivatives, overlaps, junctions, gm, gds and gmb of each MOS instance, CC and RC at their corner values, and the loop bench's Middlebrook probe between INN and OUT. It reads the bench's phase margin within 0.06 deg and its GBW within 0.03% at both corners and loads. The script then takes the terms that the loop model leaves out away one at a time, in the order of the table, and what is left matches loop.figures with the loop model's formulas evaluated on the operating point to 0.05 deg. Last, each element is set to the tables' value in place of the operating point's through dataclasses.replace, which ends at the walk's prediction.

Each cell is the rise of the phase margin (deg) when that term is taken out of the nodal model, or when the element is set to the tables' value. The cells add up to the loop model's error against the bench.

| term | tt, 10 pF | tt, 1 pF | sf_hot, 10 pF | sf_hot, 1 pF |
|---|---|---|---|---|
| nodal model against the bench | +0.06 | +0.05 | +0.06 | +0.05 |
| trim DAC on N1 and N2 | -0.00 | -0.06 | +0.02 | -0.04 |
| bias line, IBIAS moved from OUT through Cgd6 | -0.34 | +0.29 | -0.58 | +0.09 |
| capacitance at the pair's tail | -0.17 | -0.24 | -0.14 | -0.23 |
| gate of M1 loading OUT through INN | +0.93 | +1.18 | +0.91 | +1.26 |
| transcapacitance cdg1 from INN into N1 | +0.60 | +0.64 | +0.57 | +0.61 |
| overlap Cgd1 from INN into N1 | +0.29 | +0.31 | +0.31 | +0.33 |
| partition of the diode M3 (cdg3 against cgd3) | -0.56 | -0.62 | -0.54 | -0.61 |
| transcapacitance cdg4 from N1 into N2 | +0.60 | +0.65 | +0.60 | +0.65 |
| Cgd4 between N1 and N2 | +0.18 | +0.16 | +0.19 | +0.17 |
| transcapacitance cdg5 against cgd5 | +0.05 | +0.01 | +0.07 | +0.01 |
| conductances and the pair's unequal halves | +0.02 | +0.01 | +0.05 | +0.02 |
| gm1 from the tables (+1.6%) | -0.17 | +0.05 | -0.25 | -0.06 |
| gm3 from the tables (-1.1%) | -0.04 | -0.05 | -0.05 | -0.06 |
| cm from the tables (+6.1%) | -0.26 | -0.29 | -0.26 | -0.30 |
| gm5 from the tables (-0.6%) | -0.18 | -0.12 | -0.21 | -0.14 |
| C1 from the tables (+13%) | -0.22 | -0.14 | -0.24 | -0.15 |
| C2 from the tables (+45%) | -0.10 | -0.13 | -0.10 | -0.14 |
| Cgd5 from the tables (+35%) | -0.05 | -0.08 | -0.03 | -0.06 |
| g1, g2 and go from the tables | 0.00 | 0.00 | 0.00 | 0.00 |
| loop model against the bench | +0.62 | +1.62 | +0.35 | +1.42 |

The percentages are the tables' values over the operating point's at tt. A term's share depends on the order where two terms act on the same node, as cdg4 and Cgd4 do.

What we read from it:

- The mirror node accounts for -0.06 deg to -0.15 deg, so it is not the cause on this point. The partition in cm, cdg4 and Cgd4 nearly cancel, and the tables' cm takes 0.26 deg to 0.30 deg off.
- The gate side of M1 accounts for +1.8 deg to +2.2 deg. In the follower INN is OUT, and the gates of M1 load it with cgg1 - cgs1/2 (385 fF at tt), because the tail follows half the input. That is 38% more load than CL at 1 pF, which is why the error grows at the lighter load. cdg1 and the overlap Cgd1 feed INN forward into N1 and add lag in the mirror half.
- The tables' capacitances of the second stage (C1, C2, Cgd5 with gm5) take 0.47 deg to 0.58 deg off and hide part of the error.
- The bias line moves the GBW most. OUT drives IBIAS through Cgd6 of 31 units (68 fF), and IBIAS, which carries 2.1 pF, moves M6 with it. Holding IBIAS raises the GBW by 2.2% at tt and CL 10 pF, and gm1 from the tables adds 1.5%.

### The loop model with these terms

The loop model now carries all five terms, each element taken from the tables at the corner's bias (bugsizer/corners.py):

- cm = cgg3 + cdd3 - cgd3 - cdg3 + cgg4 + cdd1. characterise saves PSP's cdg (-dQd/dVg), and the lookup adds the drain overlap cgdol to it as it does to cgd.
- The drain current of M4 is (gm3 - s cdg4) v(N1), and that of M1 is (gm1/2 - s cdg1) times half the input.
- The gates of M1 load OUT with cin = cgg1 - cgs1/2.
- The bias line adds (gm6 - s cdg6) s cgd6 / (gbias + s cbias) to go, with gbias = gm8 + gds8 and cbias the gates of M6 and M7 and the diode M8. The trim DAC is sized after the walk settles, so the gates of its unit sources are left out. They add 209 fF (10%) to IBIAS at tt, and the whole DAC moves the nodal model's phase margin by 0.05 deg at most.

The second pole, the zero and the mirror pole keep their textbook closed forms. tests/test_characterise.py holds cdg against the drain current of a gate step at 1 kHz. The kit's gate resistance adds gm Rg Cgg to that current (15% of cdg for one 10 um finger at 0.45 um), so the test sets RSHG and RGO to 0, and the current then reads about 1% under cdg.

`bugsizer verify build/miller --corners tt,ss,ff,ss_bcs,ff_hot,sf_hot --extracted ''` on the sources of commit 5ce717b gave the errors below (simulated minus predicted, as above). The walk's point itself moves with the model (3% more gm5, 473 uA at sf_hot), so the before column is the same command on the point of commit fb0cc0e.

| corner | GBW, 10 pF, before | after | GBW, 1 pF, before | after | PM, 10 pF, before (deg) | after | PM, 1 pF, before (deg) | after |
|---|---|---|---|---|---|---|---|---|
| tt | -2.9% | +0.4% | -3.0% | +0.4% | -0.62 | +0.72 | -1.62 | +0.73 |
| ss | -3.0% | +0.2% | -3.1% | +0.2% | -0.43 | +0.68 | -1.32 | +0.69 |
| ff | -2.8% | +0.7% | -2.9% | +0.7% | -0.81 | +0.74 | -1.97 | +0.76 |
| ss_bcs | -2.9% | +0.4% | -3.0% | +0.4% | -0.28 | +0.65 | -1.32 | +0.68 |
| ff_hot | -2.7% | +0.6% | -2.8% | +0.6% | -0.44 | +0.57 | -1.49 | +0.63 |
| sf_hot | -2.7% | +0.7% | -2.8% | +0.7% | -0.35 | +0.61 | -1.42 | +0.67 |

On the point of tests/cases/spec_gbw5_cl5.toml, where the mirror pole lies near three times the GBW, the same command reads the GBW 0.0% to 0.6% and the phase margin 0.59 to 0.83 deg above the model at every corner and load, where the model of commit fb0cc0e read the phase margin 1.5 to 2.7 deg high.

`python doc/pm_budget.py build/miller --corners tt,sf_hot` on the same commit now takes out only the terms that the model still leaves out. The model on operating-point elements reads the phase margin 0.04 to 0.35 deg high and the GBW 0.7% to 0.8% low. The tables' values take 0.8 to 1.0 deg off that, most of it through cm (+7%), C1 (+13%), gm5 (-0.6%), gm3 (-2%) and Cgd5 (+35%), so the walk's prediction errs on the safe side. The excess capacitance is mostly the drain junction and the NMOS gate-drain fringe, which the tables take at one finger. Scaling them to the drawn fingers would recover about 0.5 deg. We have not done it.

After `signoff run signoff/miller.toml --only drc,lvs,pex`, `bugsizer verify build/miller --corners tt,ss,ff,ss_bcs,ff_hot,sf_hot` runs the benches on the rc-extracted netlist. Its least phase margin is 65.85 deg at sf_hot with CL 10 pF, 0.17 deg under the model's 66.02 deg, and `bugsizer prelayout build/signoff/miller/netlists/miller.spice`, with the kit's pre_layout flag restored, reads 64.80 deg there. The point of tests/cases/spec_gbw5_cl5.toml, extracted the same way and checked with `--limits build/cases/gbw5_cl5/limits.toml`, reads 65.42 deg and 64.29 deg at sf_hot with CL 5 pF against 66.01 deg predicted. So the extraction and the flag take 1.2 deg and 1.7 deg off the corrected model's least margin, where they took 2.1 deg and 4.4 deg off the model of commit fb0cc0e on its own points.

What was not run: the budget at ss, ff, ss_bcs and ff_hot, and the sign-off of the two other specifications of our own. The point of tests/cases/spec_gbw20_cl10.toml now takes 26% more gm5, fails its supply row (1562 uA against 1372 uA) and is refused by the layout generator.
