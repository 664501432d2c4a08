# Design notes

Each entry is a failure met while designing saddlenoise, with its cause and the fix now in the design. Figures are from the schematic at tt unless an entry says otherwise.

## Simultaneous match out of reach with the pad capacitance

The locus search first looked for Re[Zopt] = Re[Zin] = 50 ohm at the pad. No width between 50 and 300 um reaches it. With Cp near 280 fF and the Miller part of Cgd in parallel with the core, Re[Zin] tops out near 35 to 45 ohm, and by then Cex has pulled Re[Zopt] down to 25 to 35 ohm. The cause is the shunt capacitance at the pad, which scales the core's real part down by roughly (Xp / (X + Xp))^2. The search now holds the power match (S11 at most -15 dB at the board side of Lg, with Lg cancelling Im[Zin]) and takes the Cex and Ls of least NF on that set. That point is also where Re[Zopt] comes nearest 50 ohm, and `design/locus.csv` records both real parts there.

## Match at -20 dB cost gain

A first search held S11 at -20 dB. It chose Ls of 3.5 nH, which left S21 into 50 ohm at the drain near 5 dB and the whole amplifier under 13 dB with any tank of Q 10. At -15 dB the chosen Ls is 2.45 nH, NF falls by about 0.5 dB and S21 least in band is 15.0 dB, with S11 still 5 dB inside its limit at tt.

## Bare-device NFmin does not have the reference paper's minimum

Along the constant-current locus the kit's nfet_01v8 gives an NFmin that falls steadily toward the narrowest width (0.08 dB at 50 um), because its model carries no induced gate noise and no gate resistance. The bare-device choice is therefore the narrowest width, while the matched amplifier's NF has its minimum near 70 um and is flat to 150 um. The design takes 130 um, the least matched NF among widths of 200 fingers of at least 0.42 um, which a 1:100 replica of two unit fingers needs.

## ngspice ignored `alter ls l=`

The first grid of the locus search gave the same Zin for every Ls. `alter NAME l=VALUE` was accepted with no message and changed nothing. The search now writes `alter @ls[inductance] = VALUE`, and likewise for the capacitors and resistors.

## Core current 2.4 % high

With the diode an exact quarter of M1 and its cascode an exact quarter of M2, the core ran at 3.89 mA. M2's Vds of 1.26 V lowers its threshold by drain-induced barrier lowering, so M1's drain sat 45 mV above the diode's. The bias cascode was made 62 fingers instead of 50, which brought the core to 3.85 mA. With the diode now half of M1 (next entry) its cascode is 140 fingers instead of 100, and the core runs at 3.81 mA at tt (bias bench, `signoff sim ... bias --corner tt`, schematic).

## Core current spread over mismatch with a quarter-size diode

With the bias diode at a quarter of M1 (50 unit fingers, 0.95 mA), 20 mismatch seeds at tt spread the core current from 3.69 to 3.99 mA, a sigma of 2 %, so the highest seed sat on the 3.99 mA edge of its window. The diode's Vt mismatch against M1 dominates, and it falls only with the diode's area. The diode is now half of M1 (100 unit fingers, 1.9 mA), the sigma is 1.5 % and the seeds span 3.70 to 3.92 mA. Supply power rises from 8.8 to 10.4 mW, inside its 14.4 mW limit.

## Gate overshoot during the supply ramp

The first function run put the gate at 2.8 V during the ramp and left the core current drifting by 12 % after 480 ns. The bench's reference current was ideal and charged the diode's gate above the rail before the cascode gate, behind a 16 kohm divider and 3.6 pF, let the diode conduct. The bench's generator now needs 0.2 V of headroom, as a real one does, and the cascode divider is 4 kohm Thevenin. The run is 640 ns, and the drift over its last 100 ns is under 0.1 %.

## First tank tap fault was caught by nothing

Swapping C1 and C2 still left S21 at 10.4 dB, above its 8 dB limit, so that slip could not show that the s21 row catches a tap error. The planted fault drops C1's leading digit (6.58 um for 16.58 um), and S21 falls to -7.5 dB.

## Included cell files need a comment title

ngspice read the first line of an included cell file as a circuit line and stopped with "not enough parameters". Each cell file now begins with its title as a SPICE comment.

## Replica read 2.7 % low with an exact cascode

With its cascode at two unit fingers, the replica's drain sat 0.85 V below M2's, so drain-induced barrier lowering left the copy's Vds 47 mV short of M1's and imon read 2.7 % under core_ma / 100. The cascode is now three unit fingers, and the reading is 0.6 % low at tt.

## Detector sink of unit fingers failed the settling check

A follower sink built from three of M1's unit fingers spread from 6.5 to 13 uA over 20 seeds. On the low seed the output time constant grew past what the bench allows, and the drift check rejected the reading. The sink is now one long device (L 2 um, W 2 um), which spreads 1.2 % over the seeds.

## Supply bench transient stopped with "Timestep too small"

With a 10 ps step ceiling the aggressor transient stopped near 750 ns. ngspice's least step is 1e-11 of the ceiling, which near 1 us falls under the rounding of the time itself. The ceiling is 50 ps, checked against a 5 ps run (0.12 dB on the 416 MHz spur). ngspice also wrote a linearized record after the early stop, so the deck now writes the record only when the transient reached its end, and otherwise prints an Error line.
