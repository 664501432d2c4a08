# saddlenoise datasheet

saddlenoise amplifies 2.400 to 2.4835 GHz at a fixed core current of 3.8 mA from a 1.8 V rail shared with the digital baseband. You connect one off-chip inductor Lg between the 50 ohm antenna side and the rfin pad, and take the output at rfout into a 50 ohm on-die load. Every figure here is at tt (1.80 V, 27 C) unless it says otherwise, from the run named beside it. The clamp with its pad, the core, the bias mirror and the detector are drawn and simulated extracted together, and tank_match, current_replica and the lumped inductors are schematics.

## Circuit

| Block | What it holds | Sizes and reason |
|---|---|---|
| esd_clamp | 60 um pad on met5, gate-off nfet to vss, gate-off pfet to vdd | 34 fingers of 5 um each, 258 to 301 fF with the pad at 2.45 GHz over the corners, extracted |
| lna_core | Cdc, Cex, M1, cascode M2 | Cdc 2.9 pF, Cex 297 fF, M1 and M2 150 um as 200 fingers of 0.75 um at L 0.15, in common-centroid rows |
| bias_mirror | diode at half of M1 under its own cascode, Rb, cascode-gate divider, decoupling | 1.9 mA reference, Rb 15 kohm, degeneration 7.9 ohm in 15 high-resistance poly strips |
| tank_match | Ld to vdd, tap C1 and C2 with 1 ohm under C2 | Ld 7.25 nH at Q 10, C1 0.55 pF, C2 1.4 pF |
| detector | weak-inversion source follower behind a 0.46 divider, 500 ohm output filter | 40 um follower at 15 uA, Cc and Cg 207 fF each |
| current_replica | two of M1's unit fingers over 100 x R_Ls, own cascode, switch to imon, test_en inverter | 38 uA at 1.2 V forced |

Ls (2.725 nH) and Ld are lumped inductor models with a Q of 10, outside the drawn core. Lg (6.1 nH) is a 5.1 nH E24 SMT inductor and a 1 nH bond wire, both at a Q of 75. Cp at the pad is the pad and clamp (278 fF at tt, extracted), Cdc's bottom plate (extracted with the core) and 20 fF of estimated wiring between the two blocks.

## Design point

The locus search (`make locus`, results in `design/locus.csv`) holds the core at 3.8 mA for each width of M1, with the drawn pad and clamp's Cp and Cdc in place, tunes Cex and Ls, and sets Lg to cancel Im[Zin]. It holds S11 at or below -13 dB at the board side of Lg and takes the Cex and Ls of least NF at each width. Along the locus the NF lies within 0.05 dB from 84 to 150 um, so the search takes the width of most gain among those within 0.1 dB of the least, 150 um, where the locus's own two-port NF is 1.88 dB (schematic, tt, before the tank) and NF minus the matched amplifier's NFmin is 0.53 dB.

Re[Zin] and Re[Zopt] do reach 50 ohm together, but only at about Cex 1.9 pF and Ls 5.3 nH, where Zin is 49.8 - j60.2 ohm and Zopt is 47.6 - j26.2 ohm. A conjugate match would need Im[Zopt] at +60 ohm, so one Lg cannot cancel both, which is why the search holds the power match instead. The map below shows both real parts over Cex and Ls. The bare-device NFmin choice is the narrowest width, because the kit's model has no induced gate noise.

![NF along the constant-current locus](../design/locus.png)

![Re[Zin] and Re[Zopt] over Cex and Ls](../design/locus_map.png)

## Normal operation

| Figure | tt | Run |
|---|---|---|
| S21, least in band | 12.6 dB | signoff run in CI, sparam bench |
| NF at 2.45 GHz | 2.38 dB | signoff run in CI, noise bench |
| S11, greatest in band | -11.9 dB | signoff run in CI, sparam bench |
| Rollett K, least over 0.1 to 10 GHz | 3.08 | signoff run in CI, sparam bench |
| IIP3 | +4.6 dBm | signoff run in CI, twotone bench |
| Tone gain after a supply ramp | 12.7 dB | signoff run in CI, function bench |
| Core current | 3.81 mA | signoff run in CI, function bench |
| Supply power, iref included | 10.4 mW | signoff run in CI, function bench |
| Supply to output, 1 to 100 MHz | -34.6 dB | signoff run in CI, supply bench |

![S-parameters and stability at tt](sparam_tt.png)

K has its least value near 420 MHz, where the supply bond wire resonates with the on-die decoupling. The 1 ohm under C2 keeps K above 1 up to 10 GHz, where C2 shorts rfout.

## Test mode

Raise test_en to enable the detector and the replica. Force 1.2 V on imon and read about 38 uA into the pin. Read det_out with a DC meter with the -30 dBm tone off and then on. The step is about 1.55 mV at tt. The gain read is 10 log10(step / 1 V) + 10.82 dB + 30 dB, where 10.82 dB is the constant that `make calibrate` made at tt on the extracted blocks. Over 20 mismatch seeds at tt the reading is within 0.03 dB of S21, and at the other corners and crossings within 1.1 dB (signoff run in CI, detector bench). On nominal devices the replica reads within -2.2 to +1.0 % of core_ma / 100 at the corners, but over mismatch it spreads -30 to +27 % (see the design notes). With test_en low, det_out is held at vss and both parts draw no current.
