# saddlenoise datasheet

saddlenoise is a 2.45 GHz low-noise amplifier hard macro in SKY130 for the receiver of a wireless-sensor-network chip. It amplifies 2.400 to 2.4835 GHz at a fixed core current of 3.8 mA from a 1.8 V rail that it shares with the digital baseband. Its input pad carries its own ESD network, a dual clamp at the pad, a rail clamp from vdd to vss and a dual diode at the input device's gate, and the pad and clamp capacitance is part of the input match. You connect one off-chip inductor Lg between the 50 ohm antenna side and the rfin pad, and take the output at rfout into a 50 ohm load on the die. A test block lets a production tester read the gain from two DC readings of a detector and one replica current, with no RF instrument on the output.

## Circuit

A cascode, inductively degenerated common-source stage sits behind the pad. An on-chip DC block Cdc feeds the gate, and Cex from gate to source sets the input match together with Ls and Lg. A drain tank with a capacitive tap matches the output to 50 ohm.

| Block | What it holds | Sizes and reason |
|---|---|---|
| esd_clamp | 60 um pad on met5 over a patterned poly ground shield, gate-off nfet to vss, gate-off pfet to vdd | 34 fingers of 5 um each, 261 to 305 fF with the pad at 2.45 GHz over the corners, extracted (`signoff run signoff/esd_clamp.toml`) |
| rail_clamp | RC-triggered nfet_01v8 clamp from vdd to vss, inverter, res_high_po and MIM trigger | clamp 2400 um in one row of 50 fingers of 48 um, trigger 287 kohm and 1.82 pF (0.52 us at tt, 0.40 to 0.66 us over the corners), 1.95 to 2.08 V at 1.33 A at tt, ss_hot and ff_cold, extracted (`signoff run signoff/rail_clamp.toml`) |
| lna_core | Cdc, Cex, M1, cascode M2, gate diodes | Cdc 2.9 pF, Cex 267 fF (chosen on the extracted circuit by `make match`), M1 and M2 150 um as 200 fingers of 0.75 um at L 0.15, in common-centroid rows, gate-off nfet (4 um) and pfet (7 um) diodes from M1's gate to vss and vdd, 7.3 fF at tt |
| bias_mirror | diode at half of M1 under its own cascode, Rb, cascode-gate divider, decoupling | 1.9 mA reference, Rb 15 kohm, degeneration 7.9 ohm in 15 high-resistance poly strips |
| tank_match | tap C1 from the drain to rfout and C2 from rfout to vss, with 1 ohm of met1 under C2 | C1 0.55 pF, C2 1.4 pF, Rtap 8 squares of met1, 801 to 943 ohm at the drain at 2.45 GHz with 50 ohm on rfout over tt, ss_hot and ff_cold, extracted (`signoff run signoff/tank_match.toml`) |
| detector | weak-inversion source follower behind a 0.46 divider, 500 ohm output filter | 40 um follower at 15 uA, Cc and Cg 207 fF each |
| current_replica | copy of 60 of M1's unit fingers with its cascode, 30:1 pfet mirror, 1:1 nfet mirror, switch to imon, test_en inverter | 1.14 mA in the copy, 38 uA into imon at 1.2 V forced, the divider's 31 units one finger of 60 um each, ratio 29.58 to 29.64 over tt, ss_hot and ff_cold, extracted (`signoff run signoff/current_replica.toml`) |
| decap | supply decoupling from vdd to vss with its met1 damping | ten 30 um MIM squares (18 pF) in series with 24 squares of met1 (3 ohm), 16.9 to 21.2 pF at 10 MHz over tt, ss_hot and ff_cold, extracted (`signoff run signoff/decap.toml`) |

Ls (2.725 nH) and Ld (7.05 nH, from vdd to the drain) are lumped inductor models with a Q of 10, outside the drawn blocks. The kit has no inductor model, so the lumped model is given to every bench as an include and is not a cell of the macro. Every block of the macro is drawn and simulated extracted together. The top level is not drawn yet, so the wires between blocks are still estimates in the level above (20 fF at the pad, 10 fF at the drain and 10 fF at rfout), and so is the gate resistance (0.9 ohm).

| esd_clamp | rail_clamp | lna_core | bias_mirror |
|---|---|---|---|
| ![esd_clamp](layout_esd_clamp.png) | ![rail_clamp](layout_rail_clamp.png) | ![lna_core](layout_lna_core.png) | ![bias_mirror](layout_bias_mirror.png) |

| detector | tank_match | current_replica | decap |
|---|---|---|---|
| ![detector](layout_detector.png) | ![tank_match](layout_tank_match.png) | ![current_replica](layout_current_replica.png) | ![decap](layout_decap.png) |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| rfin | input | 0 V DC, blocked on the die by Cdc | RF input pad, Lg off chip |
| rfout | output | DC blocked by C1 | into 50 ohm returned to die vss |
| vdd | supply | 1.71 to 1.89 V | shared with the digital baseband through one bond wire |
| vss | ground | 0 V | RF ground, down-bonded to the board with at most 0.2 nH and 0.05 ohm in all |
| iref | input | 1.9 mA sourced into the pin, which sits at 0.85 to 1.00 V | reference current from the chip's bias generator |
| test_en | input | CMOS 1.8 V, high for test | enables the detector and the replica |
| det_out | output | about 0.31 V, held at vss with test_en low | detector voltage for a DC meter |
| imon | output | 38 uA into the pin at 1.2 V forced | replica of the core current at 1:100 |

## Connecting the amplifier

Lg is 6.1 nH in all, a 5.1 nH E24 SMT inductor with a Q of 75 or more on the board and the 1 nH bond wire to rfin. Use a 5 % part. With Lg 5 % under or over, S11 stays at or under -9.05 dB in band at every locked corner and project crossing (row s11_lg_tolerance, worst at ss_hot_passive_low with Lg 5 % high, CI run of 0ac7d77), against the specification's -8 dB. Return the 50 ohm source to board ground.

Take rfout into the next stage's 50 ohm on the die, returned to die vss rather than to board ground, because a load returned through the down-bonds couples the output back to the input at several GHz. Down-bond vss with at most 0.2 nH and 0.05 ohm in all, the package with which every row is judged. More ground inductance lowers Rollett K near 420 MHz, where the supply bond wire resonates with the on-die decoupling. vdd comes through one bond wire shared with the digital baseband, whose own 100 pF decoupling the benches include.

The chip's bias generator must source 1.9 mA into iref. The pin is the bias diode's gate, at 0.92 V at tt and from 0.85 V (ff_hot_passive_low) to 1.00 V (ss_cold) over the corners (function bench, gate_v), so the generator needs at least 0.71 V of compliance from a 1.71 V rail. The core current is twice iref, so an error in iref moves the core current by the same share, inside the core_current window of 3.61 to 3.99 mA. The benches give iref an output resistance of 200 kohm.

## Normal operation

Hold test_en low. The detector and the replica then draw no current, and det_out is held at vss. The figures below come from `signoff run` in the CI run of `.ci/run` on a clean clone of commit 0ac7d77 (2026-12-25). They are simulated on every block of the macro drawn and extracted together.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21, least in band | at least 8 dB | 12.7 dB | 10.8 dB | 11.9 dB | 12.5 dB |
| NF at 2.45 GHz, from .noise | at most 5.0 dB | 2.27 dB | 3.32 dB | 1.97 dB | 1.40 dB |
| S11 at the board side of Lg, greatest in band | at most -8 dB | -11.2 dB | -10.7 dB | -11.5 dB | -9.7 dB |
| Rollett K, least over 0.1 to 10 GHz | above 1 | 3.21 | 4.01 | 3.06 | 2.70 |
| abs(delta), greatest over 0.1 to 10 GHz | below 1 | 0.993 | 0.994 | 0.993 | 0.993 |
| Supply to output, 1 to 100 MHz | at most -20 dB | -34.2 dB | -33.2 dB | -33.2 dB | -35.3 dB |
| Tone gain after a 7 us supply ramp | at least 8 dB | 12.8 dB | 11.1 dB | 12.3 dB | 13.0 dB |
| Core current after the supply ramp | 3.61 to 3.99 mA | 3.81 mA | 3.85 mA | 3.84 mA | 3.79 mA |
| IIP3, two tones at 2.44 and 2.46 GHz | at least -12 dBm | +4.4 dBm | | | |
| Supply power, iref included | at most 14.4 mW | 10.4 mW | | | |

The same rows at the crossings that the locked corners leave out, where the transistors and the passives sit at opposite ends:

| Figure | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low |
|---|---|---|---|
| S21, least in band | 12.7 dB | 11.4 dB | 11.8 dB |
| NF at 2.45 GHz | 1.59 dB | 2.97 dB | 2.40 dB |
| S11, greatest in band | -13.0 dB | -9.6 dB | -10.2 dB |
| Rollett K | 2.87 | 3.55 | 3.47 |
| Supply to output | -33.3 dB | -35.3 dB | -35.3 dB |
| Core current | 3.95 mA | 3.72 mA | 3.78 mA |

ff_cold_passive_high is ff, 1.89 V, -40 C with resistors and capacitors high, ss_hot_passive_low is ss, 1.71 V, 85 C with both low, and ff_hot_passive_low is ff, 1.71 V, 85 C with both low. Six more crossings of each block's shortest bench are in `doc/crossings.md`.

The plot below comes from the sparam runs of `make windows` on commit 242f8b9 (`python3 design/plots.py --runs build/windows/corners/spec`), extracted.

![S-parameters and stability over the corners](sparam_corners.png)

K has its least value near 420 MHz, at the supply resonance given under Connecting the amplifier. The 1 ohm under C2 keeps K above 1 up to 10 GHz, where C2 shorts rfout.

### Digital noise on the shared supply

The supply bench can also drive the shared vdd bond wire with a seeded pattern of 12 buffered lanes at 32 MHz, standing in for the digital baseband, and read the lines at rfout into 50 ohm. It also reads the rail clamp's gate, which must stay off under that noise. No row judges these figures, and CI leaves the transient out because it takes about 5 minutes a corner. They come from `make spur` on 2026-12-25, on the circuit of commit 8dd581b, with the five drawn blocks extracted and the rail clamp in three rows of 16 um fingers.

| Corner | Strongest line at rfout, 1 MHz to 3 GHz | Strongest line in band | Die supply, peak to peak | Rail clamp's gate, greatest |
|---|---|---|---|---|
| tt | -69.7 dBm at 416 MHz | -102.2 dBm | 15.9 mV | 0.69 mV |
| ss_hot | -70.9 dBm at 416 MHz | -105.0 dBm | 13.5 mV | 0.75 mV |
| ss_cold | -70.7 dBm at 416 MHz | -106.1 dBm | 13.1 mV | 0.46 mV |
| ff_cold | -69.7 dBm at 416 MHz | -101.5 dBm | 17.5 mV | 0.53 mV |
| ff_cold_passive_high | -68.8 dBm at 416 MHz | -101.8 dBm | 16.5 mV | 0.50 mV |
| ss_hot_passive_low | -71.2 dBm at 416 MHz | -104.3 dBm | 14.6 mV | 0.79 mV |
| ff_hot_passive_low | -70.9 dBm at 416 MHz | -103.0 dBm | 15.5 mV | 0.82 mV |

The strongest line sits at 416 MHz, a harmonic of the pattern that falls next to the supply bond wire's resonance with the on-die decoupling. The rail clamp's gate moves by under 1 mV, so the baseband's noise cannot trigger it.

### Core current over mismatch

Over 20 mismatch seeds at tt the core current spreads 3.578 to 4.017 mA, and over 20 seeds at the two crossings that stretch the mirror most it spreads 3.52 to 4.19 mA, against 3.61 to 3.99 mA (CI run of 0ac7d77, extracted). In the CI run of 1f7af78, whose netlist held 100 more rail clamp fingers, the same seeds gave 3.645 to 3.928 mA at tt, with no change to the mirror. Both rows are unmet and listed in `signoff/pending`, and signoff prints them as out of reach with the records of their three attempts (`doc/attempts/`). The kit scales each finger's threshold mismatch by that finger's own width, so the drawn mirror spreads about twice as far as its schematic did.

## Noise figure and its limits

NF is 2.27 dB at tt from `.noise` on the whole circuit, with the source held at 290 K (CI run of 0ac7d77, extracted). The sp noise figures below are from the CI run of 5f4d846, before tank_match, current_replica and decap were drawn, and the NF from `.noise` moved by under 0.01 dB at each corner since. The noise bench also runs `sp` noise on the same circuit and gives these figures at the board side of Lg.

| Figure at 2.45 GHz | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| NF from .noise | 2.27 dB | 3.32 dB | 1.97 dB | 1.40 dB |
| NF from sp noise | 2.04 dB | 2.72 dB | 2.14 dB | 1.43 dB |
| NFmin from sp noise | 1.55 dB | 1.93 dB | 1.59 dB | 1.21 dB |
| NF less NFmin from sp noise | 0.48 dB | 0.79 dB | 0.56 dB | 0.22 dB |

NF less NFmin at tt misses its stretch aim of 0.25 dB. The match is held where S11 stays at most -9 dB with Lg 5 % either way at every corner, and there the least NF still sits off the noise match (Design point). The ESD network costs about 0.12 dB at tt. The pad shield adds 4.3 fF at the pad and the gate diodes 7.3 fF at the gate, and the match that keeps its margin with them moved Cex from 247 to 267 fF (NF 2.14 dB at tt before, 2.27 dB now).

Two limits of the kit's nfet_01v8 model bear on these figures. The model's 1/f noise reaches 2.45 GHz, which `.noise` counts and `sp` noise leaves out. That share, 0.23 dB at tt as the difference of the two, is an estimate from a 1/f model used outside its calibrated range, and silicon need not show it. The model has no induced gate noise, so the true NF of silicon can be higher than both, and the noise-optimum source impedance sits where the kit puts it, not where the classical theory would.

The plot below comes from `make model` on 2026-12-25, on the circuit of commit 5f4d846 with the drawn blocks extracted. Like every figure of the model, it leaves out the 1/f share.

![NF over the band from the model](nf_band.png)

## Design point

The locus search (`make locus`, results in `design/locus.csv`) holds the core at 3.8 mA for each width of M1, with the drawn pad and clamp's Cp and Cdc in place, tunes Cex and Ls, and sets Lg to cancel Im[Zin]. It follows Li Zhiqun et al., "Power-constrained simultaneous noise and input matching of an ESD-protected source-degenerated LNA", Journal of Semiconductors 32(10), 2011, Sections 3.1 and 3.2. It holds S11 at or below -13 dB at the board side of Lg and takes the Cex and Ls of least NF at each width. Along the locus the NF lies within 0.05 dB from 84 to 150 um, so the search takes the width of most gain among those within 0.1 dB of the least, 150 um. There the locus's own two-port NF is 1.88 dB (schematic, tt, before the tank) and NF minus the matched amplifier's NFmin is 0.53 dB.

Re[Zin] and Re[Zopt] do reach 50 ohm together, but only at about Cex 1.9 pF and Ls 5.3 nH, where Zin is 49.8 - j60.2 ohm and Zopt is 47.6 - j26.2 ohm. A conjugate match would need Im[Zopt] at +60 ohm, so one Lg cannot cancel both, which is why the search holds the power match instead. The map below shows both real parts over Cex and Ls.

![NF along the constant-current locus](../design/locus.png)

![Re[Zin] and Re[Zopt] over Cex and Ls](../design/locus_map.png)

The locus runs on the schematic with the pad's estimates, so its figures above are schematic. The drawn gate wiring (about 62 fF from gate to source and 39 fF from gate to vss) moves the noise optimum, so Cex and Lg are chosen again on the extracted circuit by `make match` (results in `design/match.csv`). The sweep runs the match bench through `signoff sim` with a trial capacitor beside the drawn Cex, scaled with the kit's MIM corner, over Cex and the E24 values of Lg at tt. It takes the least NF at 2.45 GHz that keeps S11 at most -10 dB at tt, then checks that trial at every locked corner and project crossing with Lg 5 % either way against -9 dB, one dB inside the specification's limit. The Lg tolerance at ff_cold, where the cap-low MIM and the fast device lift Re[Zin], bounds how far Cex can fall. The sweep on the 297 fF drawing chose 257 fF, the sweep on that drawing chose 247 fF, and the sweep on the 247 fF drawing keeps it. Drawn and extracted at 247 fF, the match bench gave NF 2.14 dB at tt and S11 no worse than -9.00 dB with Lg 5 % either way. The ESD network's shield and gate diodes then took that margin (S11 -8.83 dB at a cap-low corner with Lg 5 % low), the sweep on the 247 fF drawing chose 267 fF with Lg unchanged, and the sweep on the 267 fF drawing keeps it. Drawn and extracted at 267 fF, the match bench gives NF 2.27 dB at tt and S11 no worse than -9.03 dB with Lg 5 % either way (ss_hot_passive_low with Lg 5 % high). With tank_match, current_replica and decap drawn as well (`make match` on commit 1bfb260), the sweep keeps 267 fF, with NF 2.269 dB at tt and S11 no worse than -9.05 dB. It also writes `design/match_front.csv`, the trade-off front of NF at tt against the worst S11 with Lg 5 % either way, where every 10 fF less Cex gains about 0.04 dB of NF and costs about 0.16 dB of S11. Rerun `make match` after any change at the input.

### Bias current and power

The mirror runs at 1:2, so the bias diode draws 1.9 mA of the 5.8 mA that the macro takes from vdd (10.4 mW at tt). A 1:10 mirror would bring the supply power to about 7.7 mW, but the core current's mismatch spread would rise from about 2.7 % to 5.1 % per sigma, since the diode's threshold mismatch falls only with its area. The core's RF figures move little with its current (about 0.08 dB of NF and 0.17 dB of S21 for 10 % of current), so the ratio is held by the core current window and not by the RF figures. These figures are the design review's arithmetic, not a simulation kept here.

## Test mode

Raise test_en to enable the detector and the replica. The replica copies the core current at 1:100 into imon, and the detector's DC output steps up by about 1.58 mV at tt when a -30 dBm tone reaches the input. Test mode draws about 1.2 mA more from vdd, most of it in the replica's copy, which runs 60 of M1's unit fingers at 1.14 mA so that its mismatch averages down before a 30:1 mirror divides it. imon follows the bias mirror, which sets M1's gate, and not the resistor corner, so from ff_cold to ff_cold_passive_high the core current rises 4 % while imon holds.

### Tester procedure

1. Set the part at its test temperature, between -40 and 85 C, power it and give it iref.
2. Raise test_en and force 1.2 V on imon. Read the current into imon in uA.
3. With no tone, read det_out with a DC meter (10 Mohm with 10 pF). Wait at least 1 us after any change. det_out settles on the follower's 1/gm into the meter's 10 pF, with a time constant of 33 ns at tt and up to 46 ns at the hot, fast crossings.
4. Apply a -30 dBm tone at 2.45 GHz from the 50 ohm source through Lg, and read det_out again.
5. Run the procedure on the three readings and the temperature:

```
python3 -m tester --off 0.309127 --on 0.310709 --imon-ua 38.37 --temp 27
```

It prints each step and window, then PASS (exit 0) or FAIL with every reason (exit 1). A missing, negative or garbled reading, a temperature outside -40 to 85 C, or a windows file that is cut off stops it with an error (exit 2). The procedure reads the gain as 10 log10(step / 1 V) + 10.7915 dB + 30 dB, where 10.7915 dB is the constant that `make calibrate` made at tt on the extracted blocks (`benches/detector_calibration.spice`). It then takes away the reading error that a straight line in temperature expects, 0.2782 - 0.010901 T dB with T in C, fitted over the locked corners, the project crossings and the crossings of `design/crossings.toml`. The bare 1/T law of the square-law step would overcorrect. A part passes when both windows hold:

| Window | Value | Made of |
|---|---|---|
| corrected gain | at least 8.938 dB | the specification's 8 dB, 0.421 dB of error left after the temperature fit (worst at ff_cold_passive_high), and 0.517 dB, the worst fall of S21 from 2.45 GHz to a band edge (ff_cold) |
| imon | 29.30 to 45.95 uA | the replica bench's spread over the corners and crossings, 36.60 uA (ss_cold) to 38.65 uA (ff_hot_passive_low), and five sigma of the second draw of 20 seeds (1.459 uA) either side |

The tester screens the gain and the replica's ratio. It does not screen the core current. The core current's mismatch spread, 2.6 % per sigma over 20 seeds at tt extracted (Design notes, Extracted fingers spread twice as far as the schematic), is wider than the replica can resolve.

The procedure judges only readings that a good part can give. It stops with an error (exit 2), and judges no part, when:

| Reading or option | Refused when |
|---|---|
| tone-off det_out | it lies outside the tone-off levels of the runs that made the windows, widened by 0.1 V on each side |
| corrected gain | it lies more than 3 dB above the highest corrected gain of those runs |
| imon | it lies outside 7.32 to 193.3 uA, five times beyond the corner runs' spread, as a reading typed in A, mA or nA would |
| calibration constant | it differs from the one that the windows were derived with |
| any option | it is given twice (`--off` twice) or shortened (`--of`) |

So a reading typed in mV, det_out stuck at a rail, a negative voltage or an imon in the wrong unit is an error, never a pass. A replica at twice or half its ratio lies inside the imon bounds and fails as a part. The windows file names the run that set each bound.

The windows are in `tester/windows.toml`, written by `tester/derive.py` (`make windows`) from `signoff sim` runs of commit 2ace8c9 on 2026-12-25, with every block of the macro drawn and extracted: the detector, sparam and replica benches at the four locked corners, the three project crossings and the three crossings of `design/crossings.toml`, and the detector and replica benches over 20 seeds at tt drawn with `--seed 2027`, a draw apart from the one that tester_accepts judges in CI. The tone-off bounds (0.168 to 0.446 V) and the gain bound (16.44 dB) come from the same runs. The detector bench reads its step within 0.98 % of a reltol 1e-6 reference at tt and ss_hot (Design notes, Detector step against its reference). Rerun `make calibrate` and then `make windows` after any change to the amplifier or the detector.

The detector bench runs this procedure on its simulated readings at every corner and prints tester_pass, and the row tester_accepts holds it over CI's own 20 seeds at tt, which did not make the windows. The replica bench runs the tester's imon check alone and prints imon_pass (row replica_imon over 20 seeds at tt, and row replica_imon_corners on the nominal devices at every corner). The replica planted at 1:50 (the divider typed as 15 units) reads 88 to 101 % above the core current over 100 at every corner on the replica bench (CI run of 0ac7d77, extracted), about 75 uA at tt, and fails both replica_error_corners and replica_imon_corners. A replica at half its ratio reads about 19 uA, outside the window, which derive.py checks for both half and twice the ratio.

Before the temperature correction, the calibrated reading lies within 0.03 dB of S21 at 2.45 GHz over 20 seeds at tt and within 1.14 dB at every corner and crossing (worst at ff_cold_passive_high), against the specification's 2.5 dB (rows detector_gain, detector_gain_corners and detector_gain_crossings, CI run of 0ac7d77, extracted). The plot shows each corner's reading before and after the correction, from the runs that made the windows (`python3 design/plots.py --runs build/windows/corners/spec` after `make windows`).

![Detector reading against S21](detector_reading.png)

### Limits of the test

A single reading at 2.45 GHz cannot see the shape of the band. The threshold guards a part whose band slopes as the corners and crossings do (0.52 dB at most). A part that reads 9.0 dB at 2.45 GHz but falls to 7.5 dB at a band edge slopes three times as much, and with the windows of 242f8b9 it passes, because the threshold is 8.918 dB. Its pytest stays in as a listed miss (tester_band_edge in `signoff/pending`). Catching such a part needs a second tone near a band edge, which the two-reading procedure does not have.

## Model for system simulation

`make model` builds a model of the amplifier at every corner and writes, under `build/model/`, a Touchstone file with noise parameters for each corner (`saddlenoise_CORNER.s2p`, 0.1 to 10 GHz in 10 MHz steps) and a table of the records too long for CI (`records.md`). At each corner the model simulates its blocks with the drawn ones extracted: the pad, clamp and pad wiring as a one-port, the core with its bias, Ls and the down-bonds as a noisy two-port from `sp`, and the tank, tap and detector as a two-port from `sp`. It adds Lg from its equation and takes a third-order coefficient from a two-tone transient of the schematic core, loaded by the schematic tank. CI runs the same model as the command bench model at every corner. It holds the model's S21 at 2.45 GHz within 1 dB of the whole circuit extracted (row model_agreement) and at 8 dB or more (row model_s21), its greatest S11 in band and its NF at 2.45 GHz within 0.5 dB of the whole circuit (rows model_s11_agreement and model_nf_agreement), and its S21 within 1 dB again at tt with Lg 5 % either way (row model_agreement_lg).

In `make model` on 2026-12-25, on the circuit of commit 5f4d846, with the drawn blocks extracted:

| Corner | Model S21 at 2.45 GHz | Whole circuit | Model NF | Model S11, greatest in band | Model IIP3 at 2.45 GHz | IM3 slope | Input P1dB |
|---|---|---|---|---|---|---|---|
| tt | 12.94 dB | 12.92 dB | 2.09 dB | -11.2 dB | +6.1 dBm | 3.11 | -3.6 dBm |
| ss_hot | 11.33 dB | 11.31 dB | 3.17 dB | -10.8 dB | +4.8 dBm | 3.19 | -4.8 dBm |
| ss_cold | 12.46 dB | 12.44 dB | 1.79 dB | -11.5 dB | +4.5 dBm | 3.15 | -5.1 dBm |
| ff_cold | 13.13 dB | 13.12 dB | 1.18 dB | -9.6 dB | +7.7 dBm | 2.91 | -1.9 dBm |
| ff_cold_passive_high | 13.15 dB | 13.12 dB | 1.34 dB | -13.0 dB | +5.6 dBm | 3.06 | -4.0 dBm |
| ss_hot_passive_low | 11.92 dB | 11.92 dB | 2.82 dB | -9.5 dB | +4.3 dBm | 3.06 | -5.4 dBm |
| ff_hot_passive_low | 12.37 dB | 12.37 dB | 2.25 dB | -10.2 dB | +5.5 dBm | 2.95 | -4.1 dBm |

`build/model/records.md` gives IIP3 and P1dB with tone pairs centred at 2.41, 2.45 and 2.47 GHz. The model's NF leaves out the kit's 1/f noise. Its IIP3 comes from the schematic core driven at rfin, which leaves out the pad, so it reads 1.6 dB above the whole circuit's two-tone bench at tt (+6.1 dBm against +4.4 dBm in the CI run of 5f4d846). Its P1dB is the cubic term's, 9.6 dB under IIP3, and holds only where that term compresses, as it does at every corner here.

## Absolute maximum ratings

The kit's device documentation (SkyWater SKY130 PDK documentation, Device details, sections 1.8V NMOS FET and 1.8V PMOS FET) gives 1.95 V as the greatest drain-source and gate-source voltage at which its 1.8 V devices' models hold. It gives no gate-drain figure, and this datasheet holds the gate-drain voltage to the same 1.95 V, since the same oxide sits under the gate's drain edge.

| Rating | Value | Where it comes from |
|---|---|---|
| Supply vdd | 1.71 to 1.89 V | the specification's range |
| Input at rfin within the devices' 1.95 V | -20 dBm at tt, ss_hot and ff_cold, and about -18 dBm at tt | `make overload` and single runs of the same bench, extracted |
| Input at rfin survived, an estimate | +20 dBm for 200 ns | the overload bench at tt, extracted, on the earlier circuit of commit ecabca3 |

`make overload` drives a 2.45 GHz tone at rfin from a 50 ohm source for 200 ns at tt, with the macro powered and test_en low, and prints the greatest and least voltages across M1 and M2, the pad's extremes, the pad clamp's peak currents and the time the core current takes to come back within 1 % after the tone ends. The table gives its runs on commit 1bfb260 with every block drawn and extracted, and the runs at -19 and -18 dBm beside it.

| Input | M1 gate to source | M2 drain to source | M2 gate to drain | Drain | Pad clamp current | Core current back within 1 % |
|---|---|---|---|---|---|---|
| -20 dBm | 0.86 to 0.94 V | 0.74 to 1.81 V | -0.95 to 0.24 V | 2.36 V | under 0.03 mA | 0.9 ns |
| -19 dBm | 0.85 to 0.94 V | 0.67 to 1.88 V | -1.02 to 0.31 V | 2.44 V | under 0.03 mA | 0.9 ns |
| -18 dBm | 0.85 to 0.95 V | 0.60 to 1.95 V | -1.10 to 0.39 V | 2.52 V | under 0.03 mA | 0.9 ns |
| -10 dBm | 0.76 to 1.03 V | 0.07 to 2.80 V | -2.05 to 1.19 V | 3.48 V | 0.08 mA | 1.7 ns |
| 0 dBm | 0.25 to 1.52 V | 0.00 to 3.35 V | -2.77 to 1.71 V | 4.22 V | 2.6 mA | 60 ns |
| +10 dBm | -0.83 to 2.56 V | -0.12 to 3.95 V | -3.31 to 2.09 V | 4.76 V | 22.2 mA | 266 ns |

M2's drain to source sets the rating, because the tank swings the drain above vdd while the cascode node stays near 0.6 V. At -20 dBm it reaches 1.81 V at tt, 1.86 V at ff_cold (1.89 V, -40 C) and 1.71 V at ss_hot, so -20 dBm is within the rating at those three corners, and at tt the rating holds up to about -18 dBm (1.95 V at -18.05 dBm by interpolation). The other crossings were not run. Above about 0 dBm the pad clamp conducts and pumps charge onto Cdc, so after +10 dBm M1's gate sits 167 mV low and the core current takes 266 ns to recover. The pad clamp's currents are the bond wire's current less Cdc's, read at the pad's extremes, and resolve about 0.03 mA.

The survival figure is an estimate. At +20 dBm on the earlier circuit, M2's gate to drain reached -4.09 V and M1's gate to source 3.65 V, inside the 5 V at which the 4.1 nm gate oxide is at risk, the criterion of the HBM rows. M2's drain to source reached 4.5 V and the pad clamp carried 65 mA, and the kit's models have no breakdown, snapback or failure current, so no run here shows whether the devices survive that. Keep the input at or under -20 dBm in use.

## ESD protection

The input's ESD network has three parts. The dual clamp at the pad is two gate-off devices whose drain junctions sit on the pad, an nfet to vss and a pfet to vdd, each 34 fingers of 5 um. The rail clamp beside the pad is a 2400 um nfet from vdd to vss, driven by an inverter from a res_high_po and MIM trigger of 0.52 us at tt, so that it conducts for the length of a zap and is off in normal use. A gate-off nfet and pfet at M1's gate limit the voltage that Cdc passes from the pad to the gate. The pad sits over a patterned poly shield tied to vss, which also carries its field off the substrate.

A zap at rfin takes one of four paths, depending on its polarity and on which rail returns it.

| Zap at rfin | Returned through | Path | Peak current at 2 kV (tt) |
|---|---|---|---|
| positive | vss, vdd open | pfet junction to vdd, then the rail clamp to vss | 1.24 A |
| negative | vss, vdd open | nfet junction from vss | 1.25 A |
| positive | vdd, vss open | pfet junction to vdd | 1.25 A |
| negative | vdd, vss open | the rail clamp from vdd to vss, then the nfet junction | 1.24 A |

The hbm bench zaps the unpowered macro through the JS-001 network (100 pF charged to the zap voltage, 1.5 kohm, 5 uH for a 7 ns rise), with the drawn blocks extracted, and runs to 1 us. Its rows hold M1's greatest gate-to-source and gate-to-drain voltage within 5 V at plus and minus 2 kV against vss and vdd, at tt and ss_hot (hbm_gate_source and hbm_gate_drain). The table gives `make hbm` on 2026-12-25, on the circuit of commit 5f4d846. Each figure is the greatest over the four paths, and the positive zap against vss sets, or ties for, every one of them.

| Zap | Corner | M1 gate to source | M1 gate to drain | Pad against the return | vdd to vss |
|---|---|---|---|---|---|
| 0.5 kV | tt | 2.41 V | 2.41 V | 2.86 V | 1.63 V |
| 1 kV | tt | 2.45 V | 2.45 V | 3.80 V | 1.73 V |
| 2 kV | tt | 3.03 V | 3.03 V | 5.64 V | 1.83 V |
| 0.5 kV | ss_hot | 2.36 V | 2.36 V | 2.86 V | 1.59 V |
| 1 kV | ss_hot | 2.42 V | 2.42 V | 3.86 V | 1.70 V |
| 2 kV | ss_hot | 2.97 V | 2.97 V | 5.77 V | 2.40 V |

The positive zap against vss is the hardest path, because its current crosses both the pfet junction and the rail clamp. There the gate follows vdd plus the gate diode's drop. On the other three paths M1's gate stays within 1.3 V. At the six crossings of `doc/crossings.md` (`make crossings` on 2026-12-25) it stays within 3.22 V (ss_cold_high_supply), and the rail reaches 4.06 V at ss_hot_passive_low, where the trigger is shortest. At ss_hot the rail's 2.40 V comes late in the zap (an earlier run on the clamp's first drawing, stopped at 300 ns, read 1.98 V), after the trigger has charged and the clamp lets go while a few mA still flow. That rise is slow, so the gate does not follow it.

The figures support an estimate of 2 kV HBM at rfin, with M1's gate held to 3.03 V against the 5 V at which its 4.1 nm oxide is at risk. This is an estimate from the kit's models and not a rating. The kit's junction and MOS models are not calibrated at amperes, they have no breakdown, snapback or failure current, and their body resistors are fixed per instance. The bench therefore runs on the extracted blocks, where every finger is its own device, and it cannot show whether a junction survives 1.24 A (7 mA per um of the dual clamp's junction width). Rate the pad on silicon before you claim a level.

The macro protects its own rfin path only. The chip must provide the rest.

- A clamp on every pad of the digital baseband and of the chip's own supply, since the macro's rail clamp sits beside rfin and protects vdd and vss only as seen from rfin.
- Protection on iref, test_en, det_out and imon wherever they reach a pad, for example on a tester's probe pad for det_out and imon. The macro gives these pins none.
- A CDM check of the assembled chip, which no bench here runs.

In normal use the rail clamp is off. Its trigger's time constant is 0.52 us at tt and 0.40 to 0.66 us over the locked corners and project crossings, and its gate stays at or under 0.22 V during a supply ramp over 7 us, ten of the slowest time constants. The block leaks 6.5 nA at ff, 1.89 V and 85 C, and 0.1 to 8.6 nA at the other corners. These figures are from `signoff sim` of the block's rail_clamp_leakage bench at each corner, extracted, on 2026-12-25. A supply that ramps much faster than the trigger would turn the clamp on for about one time constant and draw a large current from the rail while it lasts, which no bench here runs. Ramp vdd over 7 us or more.
