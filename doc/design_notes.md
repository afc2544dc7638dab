# Design notes

Each design failure met while building whippet-rx, with its cause and its fix. Figures are from schematic runs
at the corner named.

## Bias network

| What failed | Cause | Fix |
|---|---|---|
| NMOS mirror outputs read 16 to 17 % high at ff_cold. | The lv NMOS has strong DIBL, and the plain 4u/1u feed and sink devices sat up to 0.4 V above their diode. The error compounded through the PMOS mirror. | Self-cascode NMOS mirrors, 16u/4u under 64u/1u on one gate line. Every output is now within 2.7 % of 20 uA at the four corners. |
| The LO buffer sinks read 9 % low at ss_cold. | The buffer's PMOS diode leaves only 0.25 V on the sink's drain, with the same DIBL. | The same self-cascode, which holds its current within 5 % down to 0.2 V. |
| vcm sat 10 to 12 mV below vdd/2. | The 2u PMOS enable switch added its on-resistance to the top resistor only. | A 20u PMOS switch at the top and an 8u NMOS switch at the bottom, whose on-resistances nearly cancel. vcm is now within 0.7 mV. |
| vcm floated between 0.27 and 0.67 V while disabled. | With both divider switches open, nothing held the node. | An NMOS clear on vcm, driven from the inverted enable. |
| vcm took 31 ns to settle after power-up. | 2 pF on the 15 kohm divider. | 0.5 pF, which settles in about 8 ns. |

## LNA

| What failed | Cause | Fix |
|---|---|---|
| The gain peaked at 2.416 GHz at tt. | The tank capacitor was slightly large for the mixers' input load. | Ctank from 2.05 to 2.0 pF. |
| The LNA took 4.07 mA at tt once the mirror was exact. | Replica ratio. | Replica from 0.53 to 0.54 um. |

## Divider and LO buffers

| What failed | Cause | Fix |
|---|---|---|
| The first divider toggled near 0.8 GHz from a 4.88 GHz clock. | The PMOS loads were weak current sources (160 uA each) against 320 uA tails, so the outputs collapsed and the latches free-ran slowly. | The load gates are biased to vss through rsil and carry the clock, so the loads act as clocked triode resistors. |
| Loads biased from a PMOS diode missed 4.96 GHz at ss_hot (ratio 2.6 to 3.1). | The loads ran out of current at the slow hot corner. | Load gates at vss, as above. |
| Sense and cross pairs at L = 0.13 um failed at ss_cold (ratio about 3). | Their gate-source voltage of 0.75 to 0.8 V left the tails under 0.1 V. | L = 0.2 um, which needs less gate voltage for the same current in this kit. |
| With 6 um loads the divider sat balanced at ff_cold. | The hold loop gain fell below one. | 5 um loads and a 5 um cross pair. |
| A plain diode-loaded buffer had a gain of only 0.55. | A narrower NMOS load pushed the PMOS into triode, and a wider PMOS loaded the divider until it failed at ss_cold. | A 3.5 kohm rsil and 150 fF in the NMOS load's gate make the load inductive near 2.44 GHz. The DC is still one NMOS Vgs. |
| Power-up stayed balanced in the block bench. | 20 uA needs 25 to 30 ns to charge the clock coupling, and a preset released on `en` alone decayed before the tails had current. | A bias detector holds the preset until the tail line has nearly settled, a kick current charges the line until the detector trips, and the preset works on both master outputs with a matched dummy on each. |
| In the whole top at tt, the divider divided from 20 to 35 ns after power-up, stalled balanced from 40 to 100 ns and settled only at 102 ns. | The bias network needed about 100 ns to charge its 6 pF NMOS gate line from the 20 uA reference. The divider's own kick lifted its tail line, and when the kick ended the line sagged to 0.46 V, where the latches have too little gain to divide. | A one-shot kick in the bias network charges both mirror gate lines for about 8 ns after `en` rises. Power-up now settles in 23 ns at tt. |

## Mixers

| What failed | Cause | Fix |
|---|---|---|
| A 10 mV step on vcm overshot by 73 to 90 % with 400 MHz ringing. | The 0.15 pF Miller caps put the crossover near 400 MHz, and the sense resistors with the CMFB input gate added a pole near 500 MHz. | 0.6 pF Miller caps, 0.2 pF across each sense resistor, and a 24 um input pair. The block bench gives 61 to 68 degrees of margin. |
| The RF drain fell to 0.037 V at the LO crossing at ss_cold with a 0.55 V LO DC. | 24 um switches sit too close to threshold when both carry half the current. | 48 um switches, and LO buffers whose DC is near 0.8 V. |
| The I and Q mixers' gains differed with a sigma near 0.38 dB over mismatch draws. | Each mixer had its own 1u/0.26u replica at 20 uA, whose threshold error of about 7.6 mV sigma set that mixer's RF current. | One replica in rx_core biases both mixers, so its error moves the I and Q gains together. |

## Benches

| What failed | Cause | Fix |
|---|---|---|
| The CMFB loop gain read above 0 dB at GHz in a block AC run. | A series voltage injected into the sense node is not valid once the amplifier's input capacitance is comparable to the sense resistors. | The loop was broken with an inductor and capacitor, with a dummy amplifier loading the sense node. |
| The post of `cmfb_step` rejected its record. | ngspice writes the final time point twice. | The reader drops repeated time points and keeps the last, and still fails on a falling time axis. |
| On the extracted core, `cmfb_step` at tt stopped on 'timestep too small' at 40 ns, its last point, with KLU, in the clean-clone CI run. | Not traced in the first two attempts. With the default solver tt finished (overshoot 0.41 %), but ss_hot and ss_cold stopped the same way at their last point (`signoff sim signoff/whippet_rx.toml startup cmfb_step --out build/work/verify -j 8`), and so did ss_hot when the run was extended to 40.2 ns. | Not mended by the choice of solver. The bench kept KLU, with which four of the five corners finished. The next row traces and mends it. |
| Rerun on the extracted core with KLU, `cmfb_step` stopped again at tt at 40 ns, with a step of 5e-24 s and trouble at `ven#branch` (`signoff sim signoff/whippet_rx.toml cmfb_step --corner tt,ss_hot,ss_cold --out build/work/base -j 3`), and a scratch copy of the ss_hot deck with the default solver stopped the same way at `vstep#branch`. | Every step after the reference step is held at the 4 ps maximum, so the time points lie on a 4 ps grid, and their floating-point sum drifts below it. A print of the time vector in scratch copies of the tt deck with KLU and the ss_hot deck with the default solver put the last accepted point 1.26e-21 s short of 40 ns, which is more than the round-off that ngspice accepts as the end time. ngspice then forces a last step of that size onto the end point. Over so short a step the round-off in the extracted core's node charges gives source branch currents above the current tolerance, so Newton iteration does not converge, the step is cut to the minimum of 4e-23 s (1e-11 of the 4 ps maximum) and again, and the run stops. Whether a run stops depends on the sign and size of the drift, which every rejected step moves, so it came and went with solver and corner. 40.2 ns is also on the grid, which is why the longer run stopped too. The `chain` bench is not exposed in the same way, because its time points sit 0.88 ps off its 4 ps grid and its last step is 2.88 ps (`signoff sim signoff/whippet_rx.toml chain --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 --out build/work/chain -j 3` finishes at all five corners on the extracted core). | The bench ends 2 ps past the stop (40.002 ns), half a step off the grid, so the last step is about 2 ps. `signoff sim signoff/whippet_rx.toml cmfb_step --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/work/cmfb -j 3` finishes at all five corners on the extracted core with KLU, with an overshoot of 0.41, 0.66, 0.49, 0.21 and 0.35 %. Scratch copies of the tt, ss_hot and ss_cold decks with the default solver also finish, at 0.41, 0.66 and 0.49 %. |
| On the extracted core, `startup` state 5 at ss_cold began balanced, without its 1 mV split, in the same CI run, and its post failed. | The default solver's operating point with the forced states fell into true gmin stepping and lost the forced state. | `startup` uses KLU, with which the same run starts from the 1 mV state (settling 1.71 ns). |
| The `divider`, `startup` and `chain` benches took about seven times as long on the extracted core as on the schematic. | Magic extracts every finger as its own device, so rx_core holds about 630 devices and 1,400 capacitors. | KLU in the transient benches halves a divider run (91 s to 50 s at tt). |
| In one clean-clone CI run (commit f69f94b) the load clock phase fault could not be judged: its copy's `make layout` stopped with "No such file or directory: '/tmp/bondpad_code_pre.py'" and "PCell ptap1 not made", while the Q buffer fault's copy drew its layout at the same time. The previous CI run had passed the same step. | The kit's KLayout PCell library writes each preprocessed module under a fixed name in the temporary folder and removes it after loading (read in its `sg13g2_pycell_lib/__init__.py`), and signoff sets TMPDIR to /tmp, so two KLayout runs at once can remove each other's files. Twelve concurrent builds here did not repeat it. | `make layout` and `make layout-png` give each KLayout run a temporary folder of its own. |
| The whole CI run took 483 CPU minutes and 82 minutes on 8 cores (commit 1aacd16). | Every transient ran gear at 2 or 4 ps on an extracted core of 563 MOS devices, the power-up runs lasted 110 and 120 ns, the divider bench ran without KLU, the Q buffer and load clock phase faults reran 5 and 15 runs, and the model bench ran its eight simulations one after another at the end of the run. | The trapezoidal rule at 10 to 12 ps, checked against the gear steps (`doc/records/step_check.txt`), KLU in the divider bench, 511 MOS devices (`doc/records/finger_check.txt`), power-up and re-enable runs that stop 60 ns after en, latch-state runs of 15 ns, faults aimed at the typical function row and the swing row, the model bench's independent runs side by side, and the two configurations side by side. The README's CPU table gives the result. |
| The two-tone runs' third-order slope check failed in both gain modes, with slopes of 1.4 to 2.5 dB per dB, when the fit ran from 10 to 210 ns as in the chain bench. | A one-tone run, which has no products, still held a level only about 62 dB below the tone at 15 and 30 MHz, rising with the input. Fits over short windows showed the IF tone's phase moving 0.15 degree and its amplitude 0.1 % until about 40 ns, and that settling leaks into the product frequencies. | The two-tone bench fits from 50 to 250 ns, still a whole number of periods of every tone and product. The one-tone floor then lies 21 to 49 dB below every product, and the slopes are 2.94 to 2.98 dB per dB (`doc/records/linearity.txt`). |

## Divider over corners and mismatch

| What failed | Cause | Fix |
|---|---|---|
| In the first whole run, three of the eight mismatch draws at ff_cold sat balanced with 20 to 30 mV of latch output, and the chain gave -41 dB. | The triode loads are strongest at ff_cold, so the hold loop gain of a 5 um cross pair with 16 um tails fell below one for those draws. | A 6 um cross pair held them, but see the next row. |
| With the 6 um cross pair, draws 1 and 6 at ss_hot lost lock at 4.96 GHz, and the stretch range at ss_hot ended near 5 GHz. | The wider pair and its capacitance lowered the latches' own speed at the slow hot corner. | A sweep over the failing draws of both corners chose a 4.5 um cross pair with 24 um tails, but see the next row. |
| With the 4.5 um cross pair, the start-up bench sat balanced from the 1 mV states at tt and from states 0, 2, 3, 5 and 6 at ff_cold, with no mismatch. | The balanced state was stable: its small-signal hold gain was below one, and only the large-signal dividing state had gain. | A second sweep, over the failing draws and the failing start-up states, chose a 5 um cross pair with 20 um tails, which passes all of them. The window between hold gain at ff_cold and speed at ss_hot is narrow with loads whose gates sit at vss, and a load bias that tracks the corner is the way to widen it. |

## Divider load bias and re-enable

The runs named below are schematic runs of `signoff sim signoff/whippet_rx.toml BENCH --corner CORNER`. The rows
marked scratch used a copy of the divider deck in which an ideal source set the load-gate bias, only to find the
window; no such source is in the design.

| What failed | Cause | Fix |
|---|---|---|
| At ff_hot (ff, 1.32 V, 85 C) the latches decayed to the balanced state. The `divider` bench found no I crossing at 4.8 and 4.88 GHz, two at 4.96 GHz, and a ratio of 1.58 at 5.4 GHz. | The load gates sat at vss, so the loads' triode resistance fell with the supply and the hold loop gain fell below one. | A replica bias for the load gates, see the next rows. Every `divider` row now passes at ff_hot, 3.6 to 6.0 GHz included. |
| A fixed load-gate bias could not serve every corner (scratch). 0.2 V divided at ff_hot, but at ss_hot and 4.96 GHz the ratio was 5.52 with 0.2 V, 3.69 with 0.1 V and 2.33 with 0.03 V. | With 5 um loads ss_hot was at its speed limit with the gates at vss, so it had no room for any bias. | 7 um loads, which at ss_hot still divide at 4.96 GHz with 0.12 V on their gates (scratch), and a replica whose bias tracks the corner. A 0.4 um PMOS replica load at 40 uA, with an NMOS follower from its drain to the load gates, set 0.333 V at ff_hot, 0.320 V at ff_cold and 0.148 V at tt. At ss_hot and ss_cold the loop runs out of headroom and the follower sink held the gates at 0.020 and 0.014 V. These figures are from the first load-region run with the 7 um loads. With the 14/0.26 um loads and the 0.8/0.26 um replica taken later, `doc/records/divider_load_region.txt` gives 0.313 V at ff_hot, 0.327 V at ff_cold, 0.166 V at tt, 0.039 V at ss_hot and 0.050 V at ss_cold. |
| With a 0.3 um replica (0.28 V at ff_hot) the divider decayed to balanced at ff_hot at half LO drive (0.1 V on each side), at 4.8 and 4.96 GHz. | The weaker clock on the load gates leaves the loads stronger in hold, and the hold gain fell below one. | The 0.4 um replica. At ff_hot a fixed 0.35 V bias divided at half drive and 0.45 V did not (ratio 3.17), and at full drive 0.45 V missed 6.0 GHz (scratch), so 0.34 V sits inside that window. See the open I/Q phase row below, which this bias costs. |
| At half LO drive the ratio was 2.32 to 2.45 at ss_hot, 2.58 at 4.96 GHz at ss_cold, and 1.00 at ff_cold. | The latches had no speed margin at ss with 5 um loads, and too much hold gain against a weak clock at ff_cold. | The 7 um loads and the replica bias. `divide_half_drive` (run `divider` at all five corners) now gives 1.9997 to 2.0000. |
| A re-enable after a 10 ns disable settled in 53 ns at tt and 82 ns at ss_hot. | The divider's tail line drained only through its mirror diode, so the preset detector and the kick restarted late, and the bias network's kick delay discharged only through its 20 kohm. | Switches clear the tail line and set the preset while `en` is low, and a switch clears the kick delay. Start-up state 7 now settles in 5.5 ns at tt, 13.1 ns at ss_hot and 12.1 ns at ss_cold (run `startup` at all five corners). |
| Open: with the 0.4 um replica the chain's I/Q phase error misses its limit at ff_cold. A rerun after the buffer change (`signoff sim signoff/whippet_rx.toml chain --schematic --corner tt,ff_cold,ff_hot --samples 8`) gives a worst draw of 4.76 degrees at ff_cold (draw 1), 2.91 degrees at ff_hot (draw 1) and 2.22 degrees at tt (draw 1), with a sigma of 2.24, 1.62 and 1.21 degrees. The gain imbalance stays within -0.185 dB and the conversion gain within 20.8 to 24.3 dB over the draws. Before the buffer change the same corners read 5.47, 4.01 and 3.07 degrees. | The load bias of about 0.33 V at ff leaves the 7 um loads little overdrive, so their threshold mismatch moves the latches' switching instants. On ff_cold draw 1 in a copy of the deck, switching off the loads' mismatch alone gives 0.10 degrees, and 10.8/0.2 um loads give 4.12 degrees. | Not fixed. A 0.25 um replica with a 6 um cross pair (3 um fingers) in a scratch copy, run as above at ff_cold and ff_hot, brought ff_cold draw 1 to 0.67 degrees but left ff_cold draw 8 at -2.93 degrees, and ff_hot draw 7 stopped dividing (-90.4 degrees, 2.8 dB of imbalance). The wider cross pair does not restore the hold gain that the lower bias takes away at ff_hot. Earlier, a 0.2 um replica with the 5 um pair gave 1.49 degrees on ff_cold draw 1, and a 0.25 um replica with the 5 um pair 2.63 degrees there, with the same ff_hot draw 7 balanced. The design keeps the 0.4 um replica and the 5 um pair until a sweep over both area and bias finds a window. |
| Open: after power-up or a re-enable at ff, the divider divides for a few ns after the preset's release, falls to the exact balanced state, and waits there for round-off. Power-up settles in 68.9 ns (ff_cold) and 93.3 ns (ff_hot), and a re-enable in 53.9 and 78.2 ns, against 20.5 to 28.2 ns and 5.5 to 13.1 ns at tt and ss. The rows are met, but the ff_hot figure has little margin and depends on round-off. In a copy of the state 7 deck, a 2 ns disable settles in 58.0 ns at tt, 6.4 ns at ss_hot and 78.9 ns at ff_hot, and a 50 ns disable in 5.5, 10.8 and 78.2 ns. | The bias network's 8 ns kick overshoots the NMOS gate line at ff (about 0.52 V against 0.30 V at ff_hot), and the divider's tail line follows (0.79 V against 0.56 V) for about 40 ns. The replica sees the excess tail current and sets the load gates near vss, where the hold gain is below one, so the latches decay to balance. | Not fixed. A kick that ends on the line's level was tried in a scratch copy of `circuits/bias.sp`, with a quarter copy of the reference pair against a 0.5/12 um PMOS pull-up as the NMOS line detector and a quarter copy of the PMOS diode against a 0.5/40 um NMOS pull-down as the PMOS line detector (a DC run shows both tripped at the five corners). With the 8 ns timer still in series and the detectors free at enable, the kick never ran, and power-up took 27.1 ns at ff_hot and a re-enable 11.4 ns, but ss_hot power-up did not settle in 110 ns and a re-enable there took 93.0 ns, because the 20 uA alone charges the NMOS line too slowly. With the timer removed, the detectors set while disabled and the PMOS line kick widened to 1 um, ss_hot power-up settled in 28.8 ns, but the detector was too slow for the kick at ff. The line overshot to 0.53 V at ff_hot and neither power-up nor a re-enable settled there. With 2 um kick devices and a 0.5/8 um pull-up the overshoot was still 0.47 V, and power-up took 26.1 ns at ff_hot, 29.4 ns at ss_hot and 106.8 ns at ff_cold (state 0 only). All figures are from `signoff sim signoff/whippet_rx.toml startup --schematic --corner CORNER --at state=0,7` on the scratch copy. The detector's output node is charged by only a few uA, so it trips some ns after the line has passed its level. A faster detector, or a kick whose strength falls as the line nears its level, is the next step. The design keeps the timed kick. |
| Open, load area (1): 10/0.18 um loads with a 0.57/0.18 um replica, screened with `signoff sim signoff/whippet_rx.toml chain --schematic --corner ff_cold,ff_hot --samples 8`. The worst draw is 3.17 degrees at ff_cold (draw 1) and 1.96 degrees at ff_hot (draw 1), with -2.21 degrees on ff_cold draw 5. The `divider` rows at ss_hot (`--corner ss_hot`) divide at full drive from 3.6 to 6.0 GHz, but at half drive the ratio is 4.83 at 4.96 GHz and the latches do not divide at 4.8 GHz. | Twice the gate area of the 7/0.13 um loads takes draw 1 from 4.76 to 3.17 degrees, close to the square-root scaling, which is not enough at ff_cold. | Not taken, it misses the 3 degree limit at ff_cold and `divide_half_drive` at ss_hot. |
| Open, load area (2): 14/0.26 um loads with a 0.8/0.26 um replica. The chain run as above gives a worst draw of 2.52 degrees at ff_cold (draw 1) and 1.70 degrees at ff_hot (draw 2). `signoff sim signoff/whippet_rx.toml divider --schematic` at all five corners meets every full drive row, 3.6 to 6.0 GHz included, but `divide_half_drive` at ss_hot and 4.8 GHz gives a ratio of 1.78 (1.9994 at 4.96 GHz, 1.9998 to 2.0000 at the other corners). The same chain run at tt and ss_hot gives a worst draw of 1.33 and 1.16 degrees. | Four times the gate area halves the loads' mismatch, but ff_cold draw 5 stays at -2.15 degrees, so its error comes from other devices and no load size brings every corner within 2.0 degrees. The loads put about four times the gate capacitance on the clock-coupled load lines, which weakens the clock on the load gates at half drive, where ss_hot at 4.8 GHz already needs 0.07 V. | Not taken, it misses `divide_half_drive` at ss_hot. |
| Open, load area (3): 12/0.22 um loads with a 0.69/0.22 um replica. The chain run at ff_cold gives a worst draw of 2.81 degrees (draw 1). `divide_half_drive` at ss_hot gives 3.31 at 4.8 GHz and 1.90 at 4.96 GHz. | As in the row above. | Not taken. The design keeps the 7/0.13 um loads and the 0.4/0.13 um replica. A larger coupling capacitor on the load lines, or a load bias that leaves more overdrive at ff, is the next step. |
| Taken: 14/0.26 um loads with a 0.8/0.26 um replica and the 16 um load-line capacitors. Of the three load areas above, only this one meets the specification's 3 degrees at ff_cold, and it costs the project row `divide_half_drive` at ss_hot and 4.8 GHz. 20 um and 24 um load-line capacitors (384 to 860 fF) were tried with it (`signoff sim signoff/whippet_rx.toml divider --schematic --corner ss_hot --at f_lo=4.8e9,4.96e9 --at lo_amp=0.1`) and gave 1.934 and 1.937 at 4.8 GHz, so the larger capacitor is not the lever and the 16 um one stays. | At half drive and ss_hot the larger loads' gate capacitance weakens the clock on the load lines, and the latch runs near its own free-running rate at 4.8 GHz. | Binding row first. `divide_half_drive` stands in `signoff/pending` with its best figure, 1.934 at ss_hot and 4.8 GHz with 20 um capacitors, and 1.78 with the 16 um ones kept. |
| On the drawn core, the 14/0.26 um loads with two fingers cut the conversion gain at ss_hot to 17.6 dB, against 20.3 dB with the 7/0.13 um loads (`signoff sim signoff/whippet_rx.toml chain --corner ss_hot --samples 0`, extracted). | Not traced in full. The gain follows the divider loads' drain area: 12/0.22 um loads gave 19.2 dB and the same 14/0.26 um loads in four fingers, whose inner drains are shared, 18.7 dB (same command, extracted). | Four fingers. 12/0.22 um loads would give more gain but let power-up at ff_hot wait 81 ns on the balanced state (`startup --schematic --at state=0,7`). With four fingers power-up at ff_hot takes 76 ns and a re-enable 61 ns, against 19.5 and 4.1 ns with two fingers, so start-up at ff_hot again waits on round-off. |
| With the 14/0.26 um loads, power-up at ff_hot settled in 97.8 ns and a re-enable in 83.4 ns (`signoff sim signoff/whippet_rx.toml startup --schematic --corner ff_hot,ss_hot,ff_cold --at state=0,7`). | The 4 um NMOS-line kick overshoots at ff, as in the open row above. | A 2 um NMOS-line kick. States 0 and 7 now settle in 19.5 to 29.4 ns and 4.1 to 13.9 ns at all five corners (same command at all five corners). |

The region of the divider's PMOS loads was read at all five corners at 4.88 GHz with the replica bias, in `doc/records/divider_load_region.txt`. At every corner both of the master's loads are in triode at the clock peak, while their gates are low and the latch senses. At the trough, while the latch holds, the load on the low output is in saturation and the load on the high output, which carries almost no current, stays in triode. The specification asks for exactly this.

With a stand-in for the drawn core's wiring, 30 fF from each latch output and 25 fF from each clock-coupled tail and load line to vss (cparasitic, in a scratch copy of `circuits/divider.sp`), the schematic still divides by two at ss_hot. `signoff sim signoff/whippet_rx.toml divider --schematic --corner ss_hot --at f_lo=4.8e9,4.88e9,4.96e9` gives a ratio of 1.9999 to 2.0000 with I leading Q by 89.9 to 90.0 degrees, at full drive and at the 0.1 V of `divide_half_drive`. The other corners were not run with this load.

The least LO drive that divides from 3.6 to 6.0 GHz at each corner is in `doc/records/sensitivity.txt`, made by `make sensitivity` on the schematic. With the 7/0.13 um loads it was 0.05 V on each side from 4.8 GHz up at every corner but ss_hot, which needed 0.07 V at 4.8 GHz. With the 14/0.26 um loads taken for the I/Q phase it is still 0.05 V at tt, ff_cold and ff_hot from 4.2 GHz up, but ss_hot needs 0.14 V and ss_cold 0.1 V at 4.8 GHz, and ss_hot needs the full 0.2 V at 3.6 GHz. The specified drive is 0.2 V.

In a tt divider run from the forced state, the master's PMOS load on the low output is in triode while its gate is low (sensing) and in saturation while its gate is high (latching), as the specification asks. This was read from one LO period at 8 ns with a threshold of 0.45 V. It was not checked at the other corners.

## Drawn core

| What failed | Cause | Fix |
|---|---|---|
| LVS left the top plates of the four 20 um capacitors of each mixer open. | The cmim PCell draws TopMetal1 0.55 um inside a 20 um MIM, and the top-plate tab started 0.5 um from the edge. | The TopMetal1 tab starts at the middle of the plate. |
| DRC found NBL.a at the end taps of the PMOS row. | The deck derives nBuLay from every NWell wider than 3 um, and the ntap's own nBuLay left a notch under 1 um against it. | 1.3 um of NWell around each ntap. |
| DRC found M1.d on the 0.15 um devices and M3.d on short tracks. | Via pads and single-pin tracks under the area rules. | 0.3 by 0.32 um Metal1 pads and tracks of at least 0.8 um. |
| The extracted core divides by about 4 at ss_hot and ss_cold (`signoff run signoff/rx_core.toml`, first floorplan: ratio 4.13 to 4.37), while the schematic divides by 2 there (`signoff sim signoff/rx_core.toml core --corner ss_hot --schematic`: 1.9999 at 4.8 and 4.96 GHz). | Wiring on the latch outputs, 40 to 63 fF a net against the 10 fF once estimated, and on the clock-coupled tail and load lines, about 30 and 25 fF with 7 fF between load_p and load_n. | Not fixed. Buffer input capacitors under the latches and 0.7 um track pitch brought the outputs to 26 to 34 fF and the ss_hot ratio at 4.96 GHz to 3.56 (`signoff sim signoff/rx_core.toml core --corner ss_hot`, extracted). Fixed by the hand-wired divider block, with both latches in one row, the clock capacitors and bias resistors beside their lines and the buffer input capacitors under the outputs. The outputs carry 23 to 29 fF, the tails 14 to 16 fF and the loads 11 fF, and the core divides by 2 at all five corners (`signoff run signoff/rx_core.toml -j 3`, extracted: 1.99993 to 1.99997 at 4.8 and 4.96 GHz). |
| DRC found LU.a in the PMOS rows after the buffer amplifiers were split into twelve devices (`signoff run signoff/rx_core.toml --only drc,lvs,pex`). | The 48 amplifier devices and the divider's PMOS made rows about 90 um long with well taps only at their ends, beyond the 20 um latch-up distance. | A well tap after every eight amplifier devices and one in the middle of the divider's PMOS. |
| The far ends of the CMFB input fingers lay 23.8 um from a substrate tie, over the 20 um of the kit's latch-up rule LU.b, at four places in the CMFB row (`make latchup` on the drawing of commit 17ccb93). | Each CMFB input device is one 24 um finger, and the ties beside it were 0.78 um squares at the row's bottom edge. The kit's deck, which signoff's DRC runs, passes an N+ Activ shape that a grown tie touches anywhere, so it did not flag them. | The two ties beside each CMFB amplifier are drawn 24 um tall, and `make test` runs `make latchup`, which reads the rule for each part. The farthest N+ Activ now lies 16.56 um from a tie, in the divider block's NMOS row. |
| DRC found M3.b at the bottom edge of the divider block. | The Metal3 pads under the exit risers were 0.4 um wide at a 0.6 um pitch. | Pads 0.3 um wide and 0.6 um tall, which keep the Metal3 area rule. |
| The latch outputs carried 7.6 fF of coupling between div_ip and div_in in the row layout and 11.8 fF in the first divider block (`signoff extract signoff/rx_core.toml rx_core`). | Opposite outputs ran on neighbouring tracks in every channel, and the coupling counts twice between nets of opposite phase. | An empty track between opposite outputs and risers 1.4 um apart brought it to 3.9 fF. |
| The extracted chain had an I/Q phase error of -6.0 degrees at tt with no mismatch, against -0.25 on the schematic (`signoff sim signoff/whippet_rx.toml chain --corner tt --samples 0`, extracted). | The 48 buffer amplifier devices sat interleaved in one 90 um row, so the four buffers' output and gate tracks ran side by side over the whole row, with about 10 fF between each I output and a Q output and 11 fF between I and Q buffer gates. | Each buffer's twelve devices are grouped, the in group mirrors the ip group and Q mirrors I. lo_ip to lo_qn carried 33 to 42 fF with no I to Q coupling, and the same command gave -1.45 degrees and 22.67 dB at tt. The rest is in the rows below. |
| With the groups, the extracted chain still had -1.45 degrees at tt, -0.65 at ss_hot and -2.01 at ff_cold (`signoff sim signoff/whippet_rx.toml chain --corner CORNER --samples 0`, extracted). | Only the master outputs carried the preset devices, div_ip and div_in carried 3 to 6 fF more wiring than div_qp and div_qn, and partner nets of a channel sat on different tracks, so lo_qp and lo_qn had other neighbours than lo_ip and lo_in. | The dummies XM26 to XM29 drawn as the mirror image of the presets, the slave half of the divider block the mirror image of the master half, and partner nets on one track. The same command gave -0.94 degrees at tt with the dummies and -0.51 with the shared tracks. With the rows below as well, it gives -0.43 at tt, -0.34 at ss_hot and -0.50 at ff_cold, and `signoff run signoff/rx_core.toml -j 2` divides by 1.99992 to 1.99995 at all five corners. |
| lo_ip carried 41 fF against 33 fF on lo_in, and lo_qp 42 fF against 36 fF on lo_qn (`signoff extract signoff/rx_core.toml rx_core`). | lo_ip's trunk stood 34 um from its load and resistor, so its track ran beside mixer drain and gate nets, while lo_in's trunk stood beside its load. | The lo trunks either side of the amplifier groups, the load resistors back to back, and lanes of their own with empty tracks between where lo_ip and lo_in run side by side. The four lo nets carry 34.1 to 34.7 fF. |
| buf_in_gate and buf_qn_gate carried 37.7 fF against 27.1 fF on buf_ip_gate and buf_qp_gate (`signoff extract signoff/rx_core.toml rx_core`). | Their trunks stood one place from the trunks of their buffers' load gates over about 100 um, 20 fF of coupling. | An empty place beside every LO and buffer gate trunk. The four buffer gates carry 23.0 to 25.1 fF. |
| The master's hold source carried 18.1 fF against 16.6 fF on the slave's (`signoff extract signoff/rx_core.toml rx_core`). | Both run the whole width of the row on neighbouring tracks, so they had different neighbours. | The two swap tracks in the middle of the block, 17.3 fF each. |
| The extracted chain with no mismatch gave an I/Q phase error of -0.380 degree at tt and -0.437 at ff_cold, against -0.047 and -0.066 on the schematic (`signoff sim signoff/whippet_rx.toml chain --corner tt,ff_cold --samples 0 --at gain_low=0`, commit 18c1d34, extracted and with `--schematic`). | The divider block was drawn as a mirror image, but the divider's own symmetry maps div_ip to div_qp, div_qp to div_in, div_in to div_qn and div_qn to div_ip. In copies of the tt run with 1 fF added in one place, the error moves 0.13 degree a fF with the I outputs' wiring against the Q outputs', 0.42 with div_ip to div_in against div_qp to div_qn, and 0.26 with each I output's coupling to the Q output of its own polarity against the other. A P against N difference costs nothing to first order. The block had 0.62 fF more I to Q coupling of one polarity than of the other. | The block redrawn (`doc/rx_core_layout.md`, section The divider's own symmetry): full-width gate tracks with equal neighbours and vss between the I and Q pairs, NMOS and PMOS drains in one channel, equal lengths to the buffer capacitors, the buffer capacitors 1.2 um further apart and lo_p twisted with lo_n. The three sums are within 0.03 fF, and the same command gives -0.156 at tt and -0.174 at ff_cold. Tried first: twisted output pairs, -0.418 and -0.516, because each twist couples the twisted I and Q outputs and made the I outputs 0.6 fF heavier. Outputs 0.4 um from vss gave -0.160 and -0.189 but a swing of 0.383 V at ss_hot and 4.96 GHz. With an empty track on either side of each output the swing is 0.417 V. |
| After the symmetric redraw, the planted faults `load_clock_phase` and `q_buffer_phase` no longer built in CI (clean-clone run of commit 43c1ef5): the drawing script stopped on a twisted clock pair with a net on one side only, and on a shared output track whose spans overlapped. | Each patch swapped nets on the capacitors that the new channels route as twisted or shared tracks, and the script refuses such a track rather than draw a short. | The patches were made again as slips the script draws: the load capacitors' clock phases swapped with the clock tracks over them left straight, and the Q buffer capacitors' gate plates swapped. On the patched copies the divider swing at ss_hot and 4.96 GHz falls to 0.04 V and the typical chain gives Q lagging I by 90.1 degrees (`signoff sim` of `divider` and `chain` after `make extraction` in each copy). |

## Gain at ss_hot on the drawn core

| What failed | Cause | Fix |
|---|---|---|
| At the crossing of ss transistors, 1.08 V and 85 C with bcs passives the chain on the extracted core gave 15.09 dB against the specification's 18 dB, and at ss_hot it gave 18.66 dB against 23.21 dB on the schematic (`signoff sim doc/records/crossings.toml chain --corner ss_hot_bcs --samples 0` and `signoff sim signoff/whippet_rx.toml chain --corner ss_hot --samples 0`, with and without `--schematic`). | In copies of the chain deck that save rx_core's labelled latch outputs and LO phases, the divider's differential swing at ss_hot is 0.257 V on the extracted core against 0.456 V on the schematic, and the LO at the switch gates falls in proportion, 0.197 V against 0.350 V. The latch outputs carry 26 to 30 fF of wiring. On the schematic at ss_hot, 35 fF on each LO net or 55 fF on each RF drain node, as extracted, cost only 0.6 dB each. The model bench agrees: its mixer gain from lna_out is 2.7 dB at ss_hot against 7.0 dB at tt. | First attempt, the LO buffers' current at 1.5 times: 16.45 dB at ss_hot and 12.97 dB at the crossing, worse, because the larger Vgs of the buffer diodes lifts the switch gates. At 0.75 times: 19.21 and 15.66 dB. Second attempt, the divider's current (`ib_div`) at 1.5 times: 19.42 and 15.80 dB, and at 2 times 19.79 and 16.41 dB. Third attempt, the LNA's damping resistor (rsil, 2 um wide) from 35.31 to 49.4 um with the divider at 2 times: 18.00 dB at the crossing, and 63.5 um: 19.03 dB, but the half-drive row then failed at tt, ss_cold and ff_hot. 63.5 um with the divider at 1.5 times gave 18.42 dB at the crossing, but then power-up at ff_hot settled in 107.0 ns and a re-enable in 92.4 ns (`startup --corner ff_hot --at state=0,7`), against the 100 ns limit. Kept: the divider at its own 20 uA and 77.68 um of damping resistor, 274 ohm against the 127 ohm before (70.62 um gave 18.11 dB), 18.45 dB at the crossing, with S11 at most -15.9 dB, a noise figure of at most 2.40 dB and K at least 38.3 at tt, ss_hot and ff_hot (`lna_ac`). All chain figures are on the extracted core. The divider's swing loss itself is not mended, and a shorter route from the latch outputs to the buffers is the next step. |

## Swing of the drawn divider

Figures on the extracted core come from `signoff sim signoff/whippet_rx.toml BENCH --corner CORNER --samples 0`
runs of the commits named, with the LNA and bias network on schematic. The budget sweep is
`doc/records/swing_budget.txt` (`make swing-budget`, schematic).

| What failed | Cause | Fix |
|---|---|---|
| The drawn divider's differential swing at ss_hot and 4.96 GHz was 0.238 V against 0.445 V on the schematic (commit 5127b83), which cost the chain 4.7 dB at ss_hot and left 15.1 dB at the slow crossing before the LNA's gain was raised. | The latch outputs carry 26 to 30 fF of wiring of their own, but most of their load was the LO buffers' input: the 14 um coupling capacitor (294 fF) in series with about 80 fF of amplifier gate put 63 fF on each output, and with no buffer attached the schematic latch swung 0.82 V. Cparasitic stand-ins on the schematic cut the swing to 0.30 V at 20 fF. | An 8 um coupling capacitor (96 fF), about 44 fF on each output. The schematic swing rose to 0.60 V, the stand-in budget for 0.38 V to 28.5 fF, and the LO at the switch gates stayed at 0.34 V, because the buffer itself limits it at ss_hot. On the old floorplan the extracted swing became 0.424 V and the chain at ss_hot 22.86 dB (commit a3ba06c). |
| With the smaller coupling capacitor, the buffer gates' own 21 to 23 fF of wiring divided the LO drive more: the LO at the switch gates was 0.231 V on the extracted core against 0.344 V on the schematic at ss_hot. Stand-ins at ss_hot showed 25 fF on the buffer gates and 35 fF on the lo nets each cost about 0.9 dB, so moving the buffers next to the divider alone, which lengthens the lo nets, gains only 0.3 dB. | The divider block sat on top of the core and the amplifiers three rows lower, so the buffer gates ran about 90 um. | The LO path now runs down the middle: the divider block on top, each buffer amplifier drawn as one 12-finger device under its coupling capacitor, and the switch quads in the next row, with the mixers drawn below them (`doc/rx_core_layout.md`). The buffer gates carry 14 to 16 fF and the lo nets 29 fF, and the chain at ss_hot rose to 24.48 dB, the slow crossing to 22.42 dB and the swing at ss_hot to 0.436 V (commit c3d4234). |
| The switch gates' DC held the RF pair's drain low at ss, which cost gain at ss_hot and compressed the mixer early. | The buffer load (3.5 um NMOS diode) set the switch-gate DC high. | The buffer load is 5.5 um. On the schematic with stand-ins for the extracted wiring, ss_hot gained 1.6 dB and the mixer compressed about 1 dB later at tt and ss_hot, and the RF drain keeps 0.178 V at ss_cold (`doc/records/chain_probes.txt`). 7 um gave 0.3 dB more but left 0.16 V. |
| With the swing restored, the input compression point from the model stood at -24.1 dBm at tt and -24.7 dBm at ss_hot, short of the -23 dBm aimed at. | The mixers' RF pairs compress first, so the LNA's gain sets the compression point. | The LNA damping resistor was lowered from 274 to about 150 ohm (77.68 to 42 um), 2.8 dB less LNA gain at tt, after the swing and the slow crossing had been measured on the redrawn core. The crossing then gave 20.24 dB at 45 um and 19.92 dB at 42 um, and the model's compression point at ss_hot -22.86 and -22.57 dBm (`doc/records/crossings.txt` holds the final crossings). |
| After the redraw, one of the 8 fixed-seed draws at ff_cold gave an I/Q phase error of -3.93 degrees on the extracted core, sigma 2.34 degrees (commit 0429e46); other seeds gave 1.0 and 1.66. | Runs on the schematic at ff_cold, with the mismatch of one group switched off at a time, gave a sigma of 1.51 degrees with every device drawn, 0.44 without the divider's mismatch, 0.74 without the latch tails' and 0.66 without the sense tails' alone. The sense tails set how fast each latch tracks, and their mismatch moves the master against the slave. | The sense tails are 22/0.4 um, the hold tails' current with 2.2 times their area. On the schematic the sigma fell to 1.00 degree, and on the extracted core to 1.06 at ff_cold (worst draw -1.81), 0.64 at ff_hot and 0.54 at ss_cold (commit d416f89). Tried first on the schematic: both tails at 28/0.28 um with their mirrors (1.24 degrees), both at 40/0.4 um (1.10, but half drive at ff_hot stopped dividing), the sense tails at 28/0.28 um (0.76, but 45 % more current and a power-up of 51 ns at ff_hot against 18.5 ns), at 24/0.28 um (0.94, power-up 45 ns) and at 20/0.28 um (1.18). |
| Half drive at ff_hot and 4.96 GHz stopped dividing (ratio 2.787) with the 22/0.4 um sense tails, after the redraw had divided at half drive at every corner. | The larger sense tails load the clock lines, and at ff_hot the latches then run free of a 0.1 V clock. | Met again after the divider block was drawn to the divider's own symmetry (section Drawn core): the clean-clone CI run of commit 43c1ef5 gives 2.00025 at ff_hot and 4.96 GHz and 2.0000 to 2.0001 elsewhere. The crossings fs_hot at both supplies still miss (ratio up to 3.12, `doc/records/crossings.txt`), where the row is not judged. |
| In `make crossings` on the redrawn extracted core, the power-up and re-enable runs at ss, 1.08 V and bcs passives, at 85 C and -20 C, gave no value, because the divider had not settled to I leading Q when the runs stopped 60 ns after `en` (`doc/records/crossings.txt`). | In copies of those runs lengthened to 135 ns after `en`, power-up settled in 92.1 and 87.4 ns and a re-enable in 76.2 and 71.9 ns. At 85 C the divider gives I leading Q from about 30 ns, divides by four from about 60 to 88 ns while the bias settles, and then divides by two again. The load and tail bias lines of the redrawn divider were not probed, so which of them lets the latches fall to four is not traced. | Not fixed. The figures meet the 100 ns limit by 7.9 ns, and the CI corners take at most 30.2 ns. The start-up bench keeps its 60 ns after `en`, so a start as slow as this fails its run rather than passing. |
| The same power-up, traced further. At ss_hot_bcs the divider divided by four from about 58 to 88 ns after the start of the run, and at ss_cold_bcs from about 62 to 80 ns. | In a copy of the ss_hot_bcs power-up deck that saves the bias lines, the bias network's timed kick, which is shortest at bcs passives, left the NMOS gate line at 0.22 V 5 ns after `en` against 0.379 V settled, and the 20 uA reference then charged it for about 100 ns. The PMOS line followed at 0.64 V against 0.47 V, so the divider's feed `ib_div` was 3.6 uA when the preset released at 30 ns and 7.4 uA at 50 ns. The divider's own kick had held its tail line at 0.66 V until the release, and it then sagged to 0.57 V against 0.685 V settled. The load-gate replica draws two copies of the tail current, so it left its headroom limit and raised `load_bias` from 0.07 to 0.21 V against 0.043 V settled, and the loads' resistance rose as the tail current fell. The latch swing fell from 0.45 to 0.27 V by 55 ns, and at 58 ns the latches fell to division by four with 0.67 V of swing, until the tail line reached 0.64 V and `load_bias` fell back to 0.12 V at 88 ns. With `load_bias` forced to its settled 0.045 V (scratch, ideal source) the latches did not divide by four but decayed to balance from 50 to 70 ns. With the NMOS gate line forced to its settled level from `en` (scratch) power-up settled in 29.4 ns. The lagging tail current is the cause, and the replica's answer to it turns it into division by four. At ff_hot_wcs the same kick overshot the NMOS line to 0.445 V against 0.305 V, `ib_div` peaked at 87 uA, and the divider waited balanced until 68 ns. | An amplifier in `circuits/bias.sp` drives the NMOS gate line for about 25 ns after `en` at bcs passives and 33 ns at wcs. A 3 kohm rsil now closes the reference diode, so the line's charging current shows as a voltage between the reference drain and the line, and a PMOS pair compares the two. It drives the line until the reference carries `iref` at every corner and pulls it back from an overshoot. It replaces the NMOS line's timed kick. The PMOS line's kick keeps its timer, which a PMOS now charges in place of the 20 kohm rsil, so it runs longer where the devices are slow. At ss_hot_bcs the feed reaches 18 uA 11 ns after `en`, `load_bias` stays below 0.06 V after the preset's release, and power-up settles in 29.6 ns from the start of the run (14.6 ns after `en`) and a re-enable in 15.0 ns. At ss_cold_bcs the figures are 28.4 and 14.1 ns, and at ff_hot_wcs 20.2 and 5.1 ns, where the PMOS line's kick still lifts `ib_div` to 56 uA (87 uA before) but the divider no longer waits balanced. All 28 start-up runs of the crossings settle within 22 ns of `en` (`signoff sim doc/records/crossings.toml startup --corner CROSSINGS --samples 0 --at state=0,7`, extracted), and all 40 at the five corners within 31.5 ns of the start of the run (`signoff sim signoff/whippet_rx.toml startup --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`). No run shows a window of division by four. The amplifier is off in the steady state, and the `divider` rows at 4.8 and 4.96 GHz, at full and half drive, and the nominal schematic chain at tt and ff_cold, read as before. The bias network gains 14 devices, and every mismatch draw after them moves, so the fixed-seed draws of the chain give new values. |
| Over 32 draws at tt the I/Q phase error has a sigma of 0.875 degrees and a worst draw of -2.73 degrees (`doc/records/chain_mismatch_tt.txt`), against 0.66 and -1.74 before the redraw. | Not traced. The redrawn core's phase error with no mismatch is -0.37 degree at tt, and the lighter latch load leaves the divider more sensitive. | Not fixed. The 8 draws that CI runs stay within 1.25 degrees at tt. |

## Low-gain mode

The low-gain path was sized in AC runs of the LNA alone with a 0.26 pF stand-in on `lna_out`, at tt, ss_hot
and ff_cold, in both modes, and then checked with `signoff sim signoff/whippet_rx.toml lna_ac --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic --at gain_low=0,1` and the same chain runs.

| What failed | Cause | Fix |
|---|---|---|
| With M1 off and a resistive path of about 450 ohm from M1's gate to `lna_out`, S11 in low gain was -8 to -12 dB and the gain from the pin to `lna_out` -6 to -8 dB, a conversion gain near 0 dB at ff_cold. | The input's impedance was about 33 + j16 ohm at tt. M1 off still leaves about 0.54 pF on its gate, most of it Cex, so the gate's reactance was too small for a match through Lg, and the resistive path sent only a quarter of its power into the tank's 95 ohm. | A switch (160 um) takes Cex out of the match in low gain, and the path is two capacitors (0.86 and 0.73 pF) and a 20 um switch with no resistor, so the gate sees about 36 - j123 ohm and most of the power reaches the tank. S11 in low gain is -11.5 to -22 dB and the conversion gain 5.7 to 7.0 dB on the schematic. |
| With Cex switched, the high-gain S11 at ss_hot fell from -16.0 to -11.1 dB and the noise figure rose 0.6 dB. | The three 28 kohm resistors that hold the switched nodes at DC were 2000 um of rsil, whose substrate capacitance loaded the source of M1 and the path. | The holding resistors are 10 um of rhigh. High gain then keeps S11 at -15.5 dB or better, the noise figure at 2.9 dB or better, and loses 0.3 to 0.6 dB of LNA gain to the switches. |
| A series resistor in the path, to bring the low gain nearer the middle of its window, broke the match at ss_hot: -9.4 dB with 25 ohm and -7.7 dB with 60 ohm. | The path's resistance adds to the tank's, and the match through Lg needs a fixed conductance at the gate. | No resistor. The low gain sits 2 to 3 dB above the middle of the 0 to 8 dB window on the schematic, and the extracted core's lower mixer gain brings it nearer. |
| With the low-gain path, the high-gain chain at the slow bcs crossings fell from 19.81 to 19.01 dB at 85 C and from 19.44 to 18.79 dB at -20 C (`doc/records/crossings.txt`), and the LNA's gain settled 0.05 to 0.1 us later after `en` (`doc/records/lna_enable.txt`). | The Cex switch's 4 ohm and its junctions in the input match, and the series switch in the LNA's bias line. | Not fixed. The crossings still meet the specification's 18 dB, and the LNA settles within 1.3 us of `en`. Raising the damping resistor would win the gain back at the cost of the high-gain compression point. |
| The gain-mode bench at tt read the change back to high gain 70 ns sooner with 200 ns in low gain than with 600 ns. | The LNA's bias lines had not discharged after 200 ns, so the re-bias started from part way. | The bench holds low gain for 600 ns, within 10 ns of a run held 1.45 us (`doc/records/step_check.txt`). |

## I/Q phase spread

Over the 8 fixed-seed draws, the I/Q phase error of the first schematic had a sigma of 1.16 degrees at tt and a
worst draw of 2.54 degrees at ss_cold, against the specification's 3 degrees and before any layout asymmetry.
The target for the schematic is a worst draw within 2.0 degrees at every corner.

### How the contributor was found

You can repeat the search on copies of the chain deck and its netlist under `build/`. Each copy sets `mm_ok=0` on
every sg13_lv MOS and rsil instance except those of one group, then runs `chain` at tt. The cap_cmim instances keep
their mismatch in every copy, because their area mismatch is a local parameter that an instance cannot switch
off. Note that a device with its mismatch off draws no random number, so the draws of the remaining devices
differ from the full run. The groups are therefore compared by the spread over the draws, not draw by draw.

The table gives the spread of the phase error about the nominal figure (-0.145 degrees) over seeds 1 to 6, from
the schematic at tt, on the first schematic.

| Group left with mismatch | RMS phase error (deg) | Worst draw (deg) |
|---|---|---|
| Divider, latches and their bias | 0.43 | -0.76 |
| LO buffers, all devices | 1.58 | -2.52 |
| Mixers, switches, RF pairs, loads, sense resistors and CMFB | 0.30 | -0.58 |
| RF replica, bias network and LNA | 0.07 | 0.12 |
| Buffer amplifier PMOS alone | 0.92 | -2.18 |
| Buffer PMOS diode alone | 0.82 | 1.71 |
| Buffer NMOS load alone | 0.08 | -0.15 |
| Buffer rsil alone | 0.02 | 0.02 |

The LO buffers dominate, through the two PMOS devices that set their current. A saved copy of the buffered LO
showed the mechanism. In draw 3 with the amplifier PMOS alone, both I buffers lagged by about 2 degrees at
2.44 GHz while their DC moved by only 3 mV. The diode-and-gate-resistor load is peaked near 2.44 GHz, so a small
change of the buffer's current moves its phase. At L = 0.13 um the kit's 2 nm length mismatch moves the PMOS
current by 2.3 % (a DC run of a 30 um device at tt), which is the larger term for the 30 um amplifier, and the
1.2 um mirror diode adds a threshold sigma of 5.6 mV.

### What was changed

| What failed | Cause | Fix |
|---|---|---|
| The I/Q phase error reached 2.54 degrees in the worst draw at ss_cold, with a sigma of 1.16 degrees at tt. | Each LO buffer's current came from its own 1.2 um PMOS diode and its own bias sink, and its 30 um amplifier was one instance, so one 2 nm length draw set it. The peaked buffer load turns current into phase. | The four buffer bias lines are tied in rx_core by rsil straps, so the diodes and the sinks are common to I and Q. The amplifier is twelve repeated 2.5 um devices, each with its own length draw. |
| The chain bench failed in every run after the buffer split, with 'no such variable' from ngspice (tt and the three other corners). | The buffer current was summed in a control-language loop, and ngspice read `$phase.xmamp` as one variable name. | The bench names the 48 amplifier devices one by one. |

The fix was chosen from scratch runs at tt over seeds 9 to 24, each with every device's mismatch on.

| Buffer amplifier | Bias lines | Phase error sigma (deg) | Worst of 16 draws (deg) |
|---|---|---|---|
| six 5 um devices | separate | 1.15 | 1.83 |
| six 5 um devices | tied | 0.93 | -1.78 |
| twelve 2.5 um devices | tied | 0.72 | 1.42 |

With six devices and tied lines, the groups alone gave a phase error sigma of 0.49 degrees for the buffers, 0.59 for the divider and 0.30
for the mixers (seeds 9 to 17, tt, schematic), so the divider's latches are now of the same order as the buffers.

### Figures after the change

The table gives the chain rows from the schematic with 8 fixed-seed draws, run by
`signoff sim signoff/whippet_rx.toml chain --corner tt` and `--corner ss_hot,ss_cold,ff_cold` (the nominal run and
the 8 draws at each corner). ff_hot was not run, because the divider fails there until the hold-gain fix of the
divider lands.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Phase error, worst of 8 draws (deg) | -0.91 | -0.51 | 0.99 | 2.05 |
| Phase error sigma (deg) | 0.56 | 0.42 | 0.75 | 1.37 |
| Gain imbalance, worst of 8 draws (dB) | -0.21 | -0.25 | -0.24 | -0.23 |
| Conversion gain, nominal (dB) | 23.80 | 22.78 | 22.49 | 21.39 |
| Conversion gain, least of 8 draws (dB) | 23.42 | 22.38 | 22.07 | 20.91 |
| Supply current, nominal (mA) | 11.32 | 9.25 | 9.12 | 13.10 |
| Buffer current, nominal (mA) | 1.95 | 1.44 | 1.34 | 2.41 |

At ff_cold the worst draw (draw 1) reads 2.05 degrees, which is within the specification's 3 degrees but not within
the 2.0 degrees that leaves 1 degree for the layout. The spread at ff_cold was not attributed. The divider's hold
loop gain is least margined at ff_cold, and the buffer current varies over the draws there six times as much as at
tt (sigma 0.061 mA against 0.013 mA), which points at the latches' output swing. Widening the latch pairs has to
be made together with the divider's hold-gain fix at ff_hot.

A later attribution at ff_cold, with the changed buffers and seeds 1 to 8, gave a phase error sigma of 0.54 degrees
with the buffers alone and 0.32 degrees with the mixers alone (schematic). With the divider alone, seven draws gave
0.5 degrees RMS about the nominal figure, and draw 5 did not divide at all (-99.7 degrees, 14.6 dB of imbalance),
which shows again how little hold gain the latches have at ff_cold.

`signoff sim signoff/whippet_rx.toml cmfb_step --corner tt,ss_hot,ss_cold,ff_cold` gives an overshoot of 0.34,
0.57, 0.42 and 0.17 %, and `signoff sim signoff/whippet_rx.toml divider --corner tt,ss_hot,ss_cold,ff_cold`
divides by two with I leading Q by 89.8 to 90.0 degrees from 4.8 to 4.96 GHz at all four corners (schematic).

Over 32 draws at tt on the schematic, right after this change, the phase error had a sigma of 0.70 degrees with a
worst draw of 1.42 degrees, and the gain imbalance a sigma of 0.088 dB with a worst draw of -0.21 dB. On the
drawn core with the later divider loads, `make chain-mismatch` (recorded in `doc/records/chain_mismatch_tt.txt`,
extracted core) gives a sigma of 0.66 degrees with a worst draw of -1.74 degrees, and 0.097 dB with a worst
draw of -0.24 dB.

### Attribution on the redrawn core

`make phase-attribution` (`doc/records/phase_attribution.txt`) runs the chain on the schematic at ff_cold and tt
over signoff's draws 1 to 16 with one group's mismatch off at a time. A device with `mm_ok=0` draws no random
number, so every later device takes another draw, and two sets of 16 draws then differ by sampling alone. Read
that way, no group is resolved at ff_cold, where the largest ratio of variances is 1.95 (LO buffers off) against
the 2.4 needed. The record therefore adds paired sets on draws 1 to 8 at ff_cold. The group's instances are taken to
copies of the kit subcircuits that still draw their random numbers, at a variance of 1e-20, so every other device
keeps its draw, and the difference from the same draw with every device on is the group's own part. The groups'
differences add up to that of all three top groups within 0.013 degrees RMS, and with all three quiet the draws
keep 0.047 degrees of sigma, so the LNA, the bias network, the mixers' loads and their CMFB amplifiers do not
count. `mm_ok=0` also switches off a `cap_cmim` instance's area mismatch with ngspice 45 and this kit, contrary to
the search above, and a check deck in the record shows it.

| Group | Own sigma at ff_cold, 8 paired draws (deg) | Share of the variance | Sigma alone from leave-one-out, ff_cold and tt, 16 draws (deg) |
|---|---|---|---|
| Divider sense and hold tails | 0.79 | 0.47 | 0.52 and 0.38 (sense), none and none (hold) |
| Mixer RF pairs | 0.52 | 0.20 | 0.76 and 0.58 |
| Divider loads | 0.48 | 0.17 | 0.70 and 0.57 |
| LO buffers | 0.34 | 0.09 | 0.78 and 0.66 |
| Divider sense and cross-coupled pairs | 0.25 | 0.05 | none and 0.52 (sense), none and 0.14 (cross) |
| Mixer switches | 0.15 | 0.02 | 0.59 and 0.37 |
| Divider clock coupling, bias, enable and preset | 0.06 | 0.00 | 0.59 and 0.57 |
| Everything else | 0.05 | 0.00 | |

The share is each own variance over their sum, 1.15 degrees. Over 8 draws each own sigma lies within 0.61 to
1.36 times its true value (90 %). The schematic's draws at ff_cold and tt are the same devices' draws, and each
draw at ff_cold is 1.25 times its value at tt (correlation 0.94), so the split at tt is close to that of ff_cold
scaled by 0.8. The RF pairs also set the gain imbalance. With them off its sigma falls from 0.104 to 0.023 dB at
ff_cold and from 0.081 to 0.019 dB at tt.

| What failed | Cause | Fix |
|---|---|---|
| With no mismatch, the extracted core's phase error at ff_cold is -0.437 degrees, against -0.066 on the schematic. | The drawing's wiring on the latch outputs. Without rx_core's wiring the extracted nominal is -0.011, without that on `div_*` alone -0.089, and with the four couplings between the I and Q outputs made even alone -0.245. `div_in` carries 0.88 fF to `div_qn` against 0.32 fF to `div_qp`, so 0.62 fF couples the I output's difference into the Q output's. The master and slave lines match within 0.11 fF. Mismatch itself moves the schematic's mean by -0.04 degrees (160 draws at ff_cold, standard error 0.08), which is not resolved. | Not fixed. Even couplings between the I and Q outputs take about 0.19 degrees off the mean. |
| The sigma at tt rose from 0.66 to 0.875 degrees with the redraw (32 draws each, on the per-finger extraction). | The redraw's circuit changes, not its drawing. Over draws 1 to 8 at tt on the schematic, today's sizes give 1.045 degrees and the sizes of before the redraw 0.892, the same devices' draws, a ratio of variances of 1.37. Over draws 1 to 16 the schematic gives 0.844 and the merged extraction 0.883. Leave-one-out on the extracted core (divider off 1.19, buffers off 0.85) resolves nothing. Which of the 22/0.4 um sense tails, the 8 um coupling capacitor and the 5.5 um buffer load raised it was not split. | Not fixed. |
| A larger clock at the clocked gates was expected to shrink the spread as dV / (2 A). | At ff_cold on the schematic, 0.3 and 0.4 V of LO on each side, a sensitivity probe and not a permitted drive, raise the sigma from 1.12 to 1.24 and 1.39 degrees. The draws are the same devices' draws, and each grows 1.08 and 1.16 times. Eight of the 16 draws shrink with the drive and eight grow, so the threshold term that a larger clock shrinks is there, but a term that grows with the clock is larger. | A larger clock is no lever by itself. |

To bring the ff_cold sigma from 1.10 (32 draws, extracted) to 0.8 degrees, you must remove about half its
variance. Scaled from the shares above, four times the area of the divider's tails alone would give about 0.89
degrees, four times the area of the tails and of the mixers' RF pairs about 0.77, and the loads as well about
0.67. At the same W/L these devices keep their currents, which their mirrors and the replicas set, so the supply
current does not rise. The cost is gate capacitance. Each tail line now drives 12.8 um2 of tail gate (one
22/0.4 um sense tail and one 20/0.2 um hold tail) and would drive 51 um2 behind the same 16 um coupling
capacitor, so the clock at the tails falls unless that capacitor grows with it, which loads the 50 ohm source
further where the half-drive row already misses at ff_hot. An LO input amplifier that restores the clock there
costs of the order of 1.2 mA a side (the architecture's C V f estimate), inside the 16 mA limit but not the
13 mA aim. The RF pairs at four times the area load `lna_out` through their 0.6 pF coupling capacitors. They sit
outside the LO path, so no LO lever reaches their part, and how their mismatch turns into I/Q phase was not
traced. Confirm the split on 32 paired draws for the tails (sense and hold apart), the RF pairs and the loads
before resizing.

### Sensitivity of each device

`make phase-sensitivity` (`doc/records/phase_sensitivity.txt`) needs no draws. On the schematic without
mismatch, it raises one device's threshold by 5 mV, and in a second run its length by 2 nm, the kit's one-sigma
length error, and reads the change of the phase error. Scaled to the kit's threshold sigma for the device's
area and summed over the devices drawn independently, the shares give a phase sigma of 1.15 degrees at ff_cold
and 0.75 at tt, against 1.12 and 0.84 over 16 draws. The kit's mobility term is left out.

| Device | Devices | Variance at ff_cold (deg2) | Variance at tt (deg2) |
|---|---|---|---|
| Latch sense tail M5, threshold 1.31 mV, phase 0.54 degree a sigma at ff_cold | 2 | 0.650 | 0.156 |
| Mixer RF device on the driven side | 8 | 0.181 | 0.088 |
| Latch loads M7 and M8, mostly their length | 4 | 0.178 | 0.059 |
| Buffer amplifiers, twelve a buffer | 48 | 0.114 | 0.098 |
| Latch sense pairs M1 and M2 | 4 | 0.092 | 0.107 |
| Latch hold tail M6 | 2 | 0.037 | 0.020 |
| Mixer switches | 8 | 0.037 | 0.018 |
| Every other device in the table | | 0.039 | 0.013 |
| Sum | | 1.328 | 0.559 |

The sense tail is twice as sensitive at ff_cold as at tt. In copies of the ff_cold deck that also wrote the
latch outputs and the buffered LO, 5 mV on the master's sense tail moved the latch outputs' I/Q phase by 1.6
degrees and the buffered LO's by 1.85, so the tail's current sets how far the master lags the slave. 5 mV on a
driven RF device of the I mixer moved the IF phase by 0.26 degrees with the buffered LO unchanged within 0.004
degrees, so that part arises inside the mixer, from the RF device's current. The reference side's devices carry
no RF and give a tenth of it.

| What was tried | Result | Why not taken |
|---|---|---|
| Every latch device split into one instance a finger, so that each finger takes its own length draw (`signoff sim signoff/whippet_rx.toml chain --schematic --corner ff_cold --samples 16` in a copy with the change). | Sigma 1.03 degrees against 1.12. | Within the spread of 16 draws. The table above puts the loads' and tails' length share at about 0.17 of 1.33 deg2, so the split alone gains about 7 %. |
| Sense tails at 44/0.8 um, four times the area at the same W/L (`chain --schematic --corner ff_cold --samples 0` and `divider --schematic --corner ss_hot,ff_hot` in a copy with the change). | The chain at ff_cold gave -4.7 dB with no mismatch, as the divider lost its division, and at ss_hot the divider missed 3.6 GHz and half drive at 4.8 GHz. Half drive at ff_hot divided. | The longer tail draws less current at the same gate voltage, so the sense and hold currents no longer match. A larger tail needs its mirror and coupling capacitor changed with it. |
| A larger LO drive, as a probe (the attribution above). | Sigma rises with the drive. | A larger clock alone is no lever. |
| The load lines' clock capacitors XC3 and XC4 at 8 um in place of 16 um, so that the load gates take a smaller clock, after the amplifier trial below. | On the schematic at ff_cold, draws 1 to 16, the sigma fell from 0.77 to 0.59 degrees (`signoff sim signoff/whippet_rx.toml chain --schematic --corner ff_cold --samples 16`, commit 5c9af30 and a copy with the change). On the drawn core, draws 1 to 32 at ff_cold, it fell only from 1.21 to 1.15 degrees, each draw within 0.33 degree of its value before (the same command with `--samples 32`, extracted, after `make extraction` in each copy), and the latch swing at ss_hot and 4.96 GHz fell from 0.417 to 0.395 V against the 0.38 V limit, while on the schematic it rose. Half drive at ff_hot still missed (2.793). | The drawn core gains 5 % of sigma and loses most of the swing margin. Why the schematic and the drawing differ here was not traced. |

`make chain-mismatch` on commit 5d82248 (`doc/records/chain_mismatch.txt`, extracted core, 32 draws at each
corner) puts the phase error's mean ± 3 sigma inside 3 degrees at tt (-2.69 to 3.00), ss_hot, ss_cold and ff_hot,
and outside it at ff_cold (-3.26 to 3.99, sigma 1.21, mean 0.37). The gain imbalance holds at every corner
(-0.41 to 0.35 dB at ff_cold). The bias network's start-up drive moved every later fixed-seed draw, so these are
other draws than those of `doc/records/extraction_acceptance.txt`.

The lever left is the tails' operating point. The tails sit at the overdrive of the 0.5/0.2 um mirror diode,
so a larger diode overdrive with tails of lower W/L and the same current would lower the current error a
millivolt gives, at less gate area than four times. That and the RF devices' share are still to be tried.

## LO input amplifier, a trial not taken yet

An LO input amplifier was tried on the schematic in a copy of the project, between `lo_p`/`lo_n` and the
divider's clock capacitors. It is not in the design yet, because it slows power-up and leaves the I/Q sigma at
ff_cold above 0.8 degrees. Each side was a complementary common-source stage driven from the opposite input: a
16/0.2 um NMOS (eight fingers), a 32 times mirror of the divider's tail diode biased from `ib_div` through about
11 kohm of rhigh, and a 48/0.13 um PMOS (24 fingers), a diode at DC through its own 11 kohm rhigh feedback
resistor, with 0.6 pF capacitors (20 um cap_cmim) coupling the inputs in. Each side drew 0.69 to 0.77 mA over the
corners, and the supply current at tt rose from 11.48 to 13.16 mA. It was the last instance of `rx_core`, so the
fixed-seed draws of every other device stayed those of the design without it, and the two compare draw by draw.
Figures are from schematic runs of commit 6eeeb18, before the bias network's start-up drive, with and without
the amplifier. Runs marked scratch used copies of the bench decks, with probes added and the seeds of the sample
runs, and are not kept in the project.

| What failed | Cause | Fix |
|---|---|---|
| A larger clock from the source widened the I/Q phase spread, as the attribution above found. With 0.35 V on each side in place of 0.2 V, draws 1 to 8 at ff_cold gave a sigma of 1.63 degrees against 1.42 (`signoff sim signoff/whippet_rx.toml chain --schematic --corner ff_cold --samples 8 --at lo_amp=0.35`). | The term that grows with the clock comes from the load gates. In scratch copies of the divider whose tail and load capacitors were driven from scaled copies of the clock, the sigma of the I/Q phase of the latch outputs' fundamental over draws 1 to 8 at ff_cold was 0.58 degrees with today's clock, 0.35 with twice the clock on the tail gates alone, 0.26 with three times, and 1.20 with twice the clock on the load gates alone. The zero crossings of the latch outputs moved towards quadrature in most draws, as dV / (2 A) predicts, but the buffers pass the fundamental. | The amplifier drives the tail capacitors, and the load capacitors are 4.5 um (31 fF) in place of 16 um, so the load gates get about 0.3 of the amplified clock: 0.25 V on the tails and 0.10 V on the loads at tt, against 0.13 and 0.15 V before. About 4 kohm of rhigh in place of the 1 kohm load resistors keeps the load clock within 2 degrees of the tail clock. |
| On the schematic the half-drive row missed at ss_cold, 1.423 at 4.8 GHz and 1.482 at 4.96 GHz (`signoff sim signoff/whippet_rx.toml divider --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 --at lo_amp=0.1 --at f_lo=4.8e9,4.96e9`). | 0.064 V of clock on the tail gates at ss_cold. | The amplifier puts 0.13 V there and every divider row passes at the five corners, half drive at 2.0000 to 2.0005 (`signoff sim signoff/whippet_rx.toml divider --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`). A 12 um NMOS, 1.3 mA in all, left 0.09 V there and missed half drive at ss_cold (scratch), so the NMOS is 16 um. |
| The I/Q phase sigma over 16 draws fell from 1.116 to 0.891 degrees at ff_cold and from 0.844 to 0.793 at tt, short of the 0.8 aimed at ff_cold (`signoff sim signoff/whippet_rx.toml chain --schematic --corner ff_cold --samples 16`, and `--corner tt`, with and without the amplifier). | Most of what is left lies outside the divider. Over draws 1 to 8 at ff_cold the sigma of the I/Q phase of the latch outputs' fundamental fell from 0.58 to 0.27 degrees (scratch). In draw 5 at ff_cold without the amplifier the LO at the switch gates is 1.16 degrees off quadrature and the IF 2.16 degrees, and with a 12 um amplifier 0.86 and 1.82 degrees, so the mixers add about 1 degree there whatever the clock (scratch). In a 25 um version the amplifier's own mismatch added about 0.2 degree to the divider's part (scratch, with its mismatch switched off), and 20 or 25 um NMOS gave no less spread for their current. | Not fixed. Mean plus and minus 3 sigma at ff_cold is now -2.75 to 2.60 degrees against -3.41 to 3.28. The buffers and mixers are the next contributors to attribute. |
| Power-up settled in 49.5 ns at ss_hot and 53.8 ns at ss_cold against 27.5 and 27.7 ns before, and a re-enable in 21.4 and 24.2 ns against 12.5 and 13.1 ns (`signoff sim signoff/whippet_rx.toml startup --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`, and `--at state=0,7` without the amplifier). The run stops 60 ns after `en`. With the bias network's start-up drive, power-up takes 45.8 and 45.9 ns against 27.7 and 27.5 ns (`signoff sim signoff/whippet_rx.toml startup --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 --at state=0`, commit f7eedd7 with and without the amplifier). | The amplifier's outputs sit at vdd while disabled and fall to 0.4 to 0.8 V as its mirror current comes up. Through the 384 fF tail capacitors that step draws about 0.5 pC out of the tail line, which the 20 uA and the divider's kick replace slowly, so the preset detector released the latches only about 45 ns into the power-up run at ss_cold (scratch, with the tail line and the preset probed). | Not fixed. Tried in scratch copies of the start-up deck: 0.2 pF NMOS coupling capacitors with 4 kohm bias resistors gave 48.5 ns at ss_cold, and with twice the divider's kick 46.0 ns. With the same capacitors and switches that hold the PMOS gates at vdd and the outputs at vss while `en` is low (six small MOS with their inverter), power-up settled in 21.6 to 35.4 ns and a re-enable in 7.2 to 18.9 ns at the five corners, but the held gates and outputs put vdd across the feedback resistors, and the receiver drew 149 uA while disabled against 21 uA. Two more switches that open the feedback while disabled brought that back to 21 uA, and power-up then took 27.7 to 51.7 ns and a re-enable 12.3 to 36.7 ns, worst at ff_hot. A stage with its PMOS mirrored from `ib_buf` and its NMOS as the diode would rest at vss while disabled with no switches and step up at enable, and is the next try. |
| One chain run at tt took 46.2 s of CPU against 33.3 s, run side by side from the decks of the two tt runs above, and the 18 runs of each 16-draw command took 26 to 28 % longer. | The run took 6899 time points against 6017. Four MOS, four rhigh and four cap_cmim are added to every transient. | Not mended. It would add about a quarter to each chain run's CPU time. |

## Real-number model

| What failed | Cause | Fix |
|---|---|---|
| Read with `%f`, `+lna_gain=abc` gave a gain of 0 and `+lna_gain=1.5x` gave 1.5, with only a warning from vvp. | Icarus's `%f` conversion in `$value$plusargs` reads what it can and does not fail. | Every plusarg is read as text and taken only when `$sscanf` finds exactly one number in it, otherwise vvp stops with a non-zero exit. `tests/test_model.py` covers both cases. |
| The model bench stopped on its first transients, which logged 'singular matrix'. | The bench failed on that text, but the warning comes from the operating point of every run of the extracted core and is cleared by gmin stepping, as in the chain bench. | The bench fails on ngspice errors, aborted runs and 'timestep too small', and on a missing or unreadable record, and no longer on that warning. |
| The mixer noise run with the LO frozen found the latches balanced, not in the state that `.nodeset` asked for. | With a still clock the divider has no latched operating point, so the operating point settles at the balanced one. | The noise deck holds the four latch outputs through switched sources at the balanced level plus or minus 0.25 V. The sources are noiseless, and they short only the divider's own noise, which is LO phase noise. |
| The mixer noise run wrote no spectra after its first noise analysis. | ngspice numbers its plots across analysis types, so the spectra were not in noise1, noise3 and so on. | Each spectrum is written right after its analysis, from the plot before the current one (`setplot previous`). |
| In low gain the model read 0.20 to 0.28 dB under the transistors at every corner, with 0.39 dB of I/Q imbalance and 2.3 degrees of phase error at tt that the transistor chain did not show. | The model's added noise. The low-gain cascade density, 13.8 nV/sqrt(Hz) at the source (an estimate), lay only about 30 dB under the -50 dBm tone in the one-period fit, and the fixed seed gave nearly the same offset at every corner. A copy of the chain deck that saved `lna_out` read the LNA's gain within 0.05 dB of the AC run in both modes and the mixers' gain from `lna_out` within 0.01 dB, so neither block run was at fault. The same offset moved the reference of the low-gain compression point. | The model bench sweeps the model without noise, as the transistor runs it is compared with are silent in transient. The noiseless model gives 5.627 dB at tt against the transistors' 5.631 dB. The densities go to `cascade.txt`, and the corner's whole parameter set with its noise to `model/parameters.plusargs` in the run folder. |

## Extraction for simulation

Magic extracts every finger as its own device, so the extracted rx_core holds 511 MOS devices against the
schematic's 139 instances. `make extraction` runs `signoff extract` on the fresh drawing and then
`whippet_rx.extraction`, which gives each schematic instance's fingers back as one device, and both
configurations simulate that netlist through the cell's `extracted` key.

| What failed | Cause | Fix |
|---|---|---|
| The first merge wrote each instance as one device of the summed width with `ng`, and the chain at tt gave 23.593 dB and 11.417 mA against 23.053 dB and 11.576 mA on Magic's netlist. | Written with `ng`, the kit's PSP device has less gate capacitance than the same fingers as separate devices, at equal DC current. A two-device ngspice test of the mixer switch (24 fingers of 2 um at 0.13 um) gave 41.5 fF against 59.8 fF at 2.44 GHz, so the LO buffers swung the switch gates further. | Each instance is written as one finger repeated by `m`, with the fingers' mean junction areas and perimeters. The chain at tt then gives Magic's figures to the last printed digit (23.053 dB, 89.62 degrees, 11.576 mA) in 34 s of CPU against about 77 s. |

Written with `m`, an instance draws its threshold and length errors once, as in the schematic, where Magic's
netlist draws them once for each finger. The kit's 4 nm width error is also drawn once and applied to each
copy, which weighs it by the finger's width rather than the instance's. For a 1 um finger that is 0.4 % of
drain current, against about 2.9 % from the threshold draw of a 7 um instance.
