# whippet-rx real-number model

`model/whippet_rx.sv` holds the module `whippet_rx_model`, a time-stepped passband model of the downconverter
that runs under Icarus 13 (`iverilog -g2012`). You drive it with the open-circuit voltage of the 50 ohm RF
source, `vs = A cos(2 pi f_rf t)`, whose available power is `A^2 / 400 ohm`, and select the gain mode with its
input `gain_low`, as on the IP's pin. Each step of length `dt` goes through these stages:

| Stage | Equation |
|---|---|
| Pin | `v_pin = pin_ratio (vs + n)`, with `n` Gaussian of sigma `noise_density sqrt(1 / (2 dt))` |
| LNA | `v_lna = lna_limit tanh(lna_gain v_pin / lna_limit)` |
| Low gain | with `gain_low` set, the two lines above take `pin_ratio_low`, `noise_density_low`, `lna_gain_low` and `lna_limit_low` |
| Mixer input stage | `v_rf = mixer_limit tanh(v_lna / mixer_limit)` |
| I mixer | `i_raw = mixer_gain v_rf 2 cos(2 pi f_lo t)` |
| Q mixer | `q_raw = mixer_gain 10^(-imbalance_db / 20) v_rf 2 sin(2 pi f_lo t - phase_error_deg)` |
| IF pole | `y += (1 - exp(-2 pi if_pole dt)) (raw - y)` on each output |

With RF above LO, Q then leads I at the IF by `90 + phase_error_deg` degrees, and `imbalance_db` is the I gain
over the Q gain in dB, as in the chain bench. The small-signal gain from the pin to I is
`lna_gain mixer_gain / sqrt(1 + (f_if / if_pole)^2)`, with `lna_gain_low` in low gain. The mixers and the LO
path are the same in both modes, so only the LNA's parameters change with the mode.

The testbench `model/whippet_rx_tb.sv` sweeps the source power. At each power it restarts the model, runs
`settle` seconds, and then correlates the pin at `f_rf` and both outputs at `f_if` over exactly one IF period.
It prints one line a power, then `done`:

```
point <p_dbm> <gain_i_db> <gain_q_db> <q_lead_deg>
```

| Field | Meaning |
|---|---|
| `p_dbm` | Available source power (dBm) |
| `gain_i_db`, `gain_q_db` | Output amplitude at `f_if` over pin amplitude at `f_rf` (dB) |
| `q_lead_deg` | Phase of Q minus phase of I at `f_if`, in (-180, 180] degrees |

Every parameter comes from a plusarg, and every one is required:

| Plusarg | Unit | Meaning |
|---|---|---|
| `f_rf`, `f_lo` | Hz | RF tone and LO frequency |
| `pin_ratio` | | Pin voltage over source voltage |
| `lna_gain`, `lna_limit` | V/V, V | LNA small-signal gain and output limit |
| `pin_ratio_low`, `lna_gain_low`, `lna_limit_low` | , V/V, V | The same three in low gain |
| `mixer_gain`, `mixer_limit` | V/V, V | Mixer conversion gain and input-stage limit |
| `imbalance_db`, `phase_error_deg` | dB, deg | I/Q gain imbalance and phase error |
| `if_pole` | Hz | Pole of the IF output load |
| `noise_density`, `noise_density_low` | V/sqrt(Hz) | Added noise referred to the source voltage, in each mode |
| `seed` | integer | Seed of the noise |
| `p_start_dbm`, `p_stop_dbm`, `p_step_db` | dBm, dB | Power sweep |
| `settle` | s | Time before the measurement period |
| `step` | s | Time step |
| `gain_low` | 0 or 1 | Gain mode of the sweep, 1 for low gain |

A missing plusarg, a value that is not one whole number (such as `abc` or `1.5x`), a gain, limit, pole, step or
frequency that is not above zero, a negative noise density, or a `gain_low` other than 0 or 1 stops vvp with a non-zero exit and names the
plusarg. When a plusarg is given twice, Icarus takes the first. The step is shortened where needed so that one
IF period holds a whole number of steps, and the line starting `sweep` gives the step that was used. The noise
starts again from `seed` at each power, so a point gives the same result whatever the sweep around it.

Give `settle` at least five time constants of the IF pole, `5 / (2 pi if_pole)`. 20 ns covers a pole of 40 MHz
and above, and a lower pole needs a longer settle. Build the model and run a 40-point sweep like this:

```
make model
vvp -n build/model/whippet_rx.vvp +f_rf=2.46e9 +f_lo=2.44e9 +pin_ratio=0.5 +lna_gain=6.0 \
    +lna_limit=0.4 +mixer_gain=2.0 +mixer_limit=0.6 +imbalance_db=0.3 +phase_error_deg=5.0 \
    +pin_ratio_low=0.4 +lna_gain_low=0.8 +lna_limit_low=0.5 +if_pole=60e6 +noise_density=0 \
    +noise_density_low=0 +seed=11 +p_start_dbm=-45 +p_stop_dbm=-6 +p_step_db=1 \
    +settle=20e-9 +step=2e-12 +gain_low=0
```

That sweep took 11 to 12 s on one core of this machine. Its parameters are the test case
`tests/cases/model_known.args` and not figures of the circuit. At -60 dBm this case gives 21.1263 dB
against the exact 21.1261 dB, and a Q lead of 94.998 degrees against 95. The residue comes from the 20 ns settle,
since a 60 ns settle at a 1 ps step gives 95.000 degrees. `tests/test_model.py` checks the small-signal gain,
imbalance and phase and the tanh compression of each stage in both modes, repeatable noise, and the failures on
bad plusargs. It
compiles the model into its own temporary folder and needs `iverilog` and `vvp` on PATH.

## Where the parameters come from

The `model` bench (`python3 -m whippet_rx.model_bench`, a command bench in `signoff/whippet_rx.toml`) makes
every parameter at the corner that signoff sets, from the blocks as they are simulated in the other benches:
the LNA and the bias network on schematic and `rx_core` from its C-only extraction. Nothing is typed in. Each
deck runs in its own folder under the bench's run folder.

| Parameter | Run | Deck |
|---|---|---|
| `pin_ratio`, `lna_gain` | AC from the source to the pin and to lna_out at `f_rf`, with the mixers as load and the LO at DC | `benches/model_lna.sp` |
| `lna_limit` | Transients of the same circuit at -50 and -22 dBm available, fitted at `f_rf` | `benches/model_lna_tran.sp` |
| `pin_ratio_low`, `lna_gain_low`, `lna_limit_low` | The same AC run and transients with `gain_low` high, the large one at -6 dBm available | `benches/model_lna.sp`, `benches/model_lna_tran.sp` |
| `mixer_gain`, `imbalance_db`, `phase_error_deg` | Transient of the whole receiver with the RF fed as a current into lna_out and the LNA input on 50 ohm, so the mixers see the LNA's own output impedance and their coupling capacitors. The gain is taken from lna_out to the I output. | `benches/model_mixer.sp` |
| `mixer_limit` | The same transient with lna_out driven as hard as at -22 dBm | `benches/model_mixer.sp` |
| `if_pole` | The I output impedance with the LO frozen, where it falls 3 dB | `benches/model_mixer_noise.sp` |
| `noise_density` | .noise of the LNA referred to the source, and the mixers' output noise with the LO frozen in each of two opposite states, referred to the source through the mixer and LNA gains | `benches/model_lna.sp`, `benches/model_mixer_noise.sp` |
| `noise_density_low` | The same, with the LNA's noise and gain taken with `gain_low` high | `benches/model_lna.sp`, `benches/model_mixer_noise.sp` |

The mixer gain from the transient already holds the IF pole's loss at 20 MHz, so the bench divides that loss out
before it hands `mixer_gain` to the model. Each limit comes from the gain drop between the two transients,
solved for the limit of a tanh whose fundamental drops by as much (`whippet_rx/model_params.py`).

The mixer noise is an estimate, because ngspice has no periodic noise analysis. With the LO frozen, the RF
devices' noise reaches the output directly instead of being folded from the LO harmonics, and the divider's
phase noise is left out. Treat the cascade noise figure in `cascade.txt` the same way.

The mixer runs are made once, in high gain, and serve both modes. The mixers are the same block in either
mode and their gain is taken from the voltage on lna_out, and the large run drives lna_out to about 160 mV,
near the 160 mV that lna_out carries in low gain at -6 dBm available.

The bench then runs the chain bench's own deck (`benches/chain.sp`) at -50 dBm in each mode for the
transistors' conversion gain, runs the model from -50 dBm to +5 dBm in high gain and to +15 dBm in low gain, in
0.5 dB steps, and prints `gain_error_db`, the larger of the two modes' magnitudes of the model's gain at -50 dBm
minus the transistors', `p1db_dbm`, where the model's gain has fallen 1 dB in high gain, and
`low_gain_p1db_dbm`, the same in low gain. It leaves `sweep.dat` and `sweep_low.dat` (the model's gain against
input power in each mode) and `cascade.txt` (the block gains and noise, the Friis cascade and each mode's
figures) in its run folder for the datasheet. Any failed simulation, unreadable record or failed model run
stops the bench with a non-zero exit.

## Agreement with the transistors

In the clean-clone run of `.ci/run` on commit 2304525 the model's conversion gain at -50 dBm lies within 0.049,
0.085, 0.076, 0.048 and 0.006 dB of the transistor chain's in high gain at tt, ss_hot, ss_cold, ff_cold and
ff_hot, and within 0.005, 0.013, 0.008, 0.009 and 0.007 dB in low gain, against the specification's 1 dB. Its
input 1 dB compression point is -21.6, -22.7, -21.3, -19.5 and -20.5 dBm in high gain and -5.5, -7.4, -6.3, -3.6
and -4.1 dBm in low gain at the same corners.

The recorded `make model-compression` run (`doc/records/model_compression.txt`, against the model sweep of that
run) compares the transistor chain at tt with the model at -24 and -21 dBm in high gain. In low gain the
`compression` bench, a row of the CI run, finds the transistor chain at tt 0.43 dB lower at -10 dBm available
than at -50 dBm, and the model's sweep of the same run 0.38 dB lower. In both modes the mixers' input stage sets
the compression, since the LNA alone loses only hundredths of a dB at -22 dBm in high gain and 0.08 dB at -6 dBm
in low gain.

The bench sweeps the model with its noise densities at zero, because the transistor runs that it is compared
with are silent in transient. With the low-gain density in place, the one-period fit at -50 dBm read 0.2 dB low
at every corner (`doc/design_notes.md`, section Real-number model). The corner's parameters with their noise
densities are left in `model/parameters.plusargs` in the bench's run folder, for your own runs of the model.
