# whippet-rx real-number model

`model/whippet_rx.sv` holds the module `whippet_rx_model`, a time-stepped passband model of the downconverter
that runs under Icarus 13 (`iverilog -g2012`). You drive it with the open-circuit voltage of the 50 ohm RF
source, `vs = A cos(2 pi f_rf t)`, whose available power is `A^2 / 400 ohm`. Each step of length `dt` goes
through these stages:

| Stage | Equation |
|---|---|
| Pin | `v_pin = pin_ratio (vs + n)`, with `n` Gaussian of sigma `noise_density sqrt(1 / (2 dt))` |
| LNA | `v_lna = lna_limit tanh(lna_gain v_pin / lna_limit)` |
| Mixer input stage | `v_rf = mixer_limit tanh(v_lna / mixer_limit)` |
| I mixer | `i_raw = mixer_gain v_rf 2 cos(2 pi f_lo t)` |
| Q mixer | `q_raw = mixer_gain 10^(-imbalance_db / 20) v_rf 2 sin(2 pi f_lo t - phase_error_deg)` |
| IF pole | `y += (1 - exp(-2 pi if_pole dt)) (raw - y)` on each output |

With RF above LO, Q then leads I at the IF by `90 + phase_error_deg` degrees, and `imbalance_db` is the I gain
over the Q gain in dB, as in the chain bench. The small-signal gain from the pin to I is
`lna_gain mixer_gain / sqrt(1 + (f_if / if_pole)^2)`.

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
| `mixer_gain`, `mixer_limit` | V/V, V | Mixer conversion gain and input-stage limit |
| `imbalance_db`, `phase_error_deg` | dB, deg | I/Q gain imbalance and phase error |
| `if_pole` | Hz | Pole of the IF output load |
| `noise_density` | V/sqrt(Hz) | Added noise referred to the source voltage |
| `seed` | integer | Seed of the noise |
| `p_start_dbm`, `p_stop_dbm`, `p_step_db` | dBm, dB | Power sweep |
| `settle` | s | Time before the measurement period |
| `step` | s | Time step |

A missing plusarg, a value that is not one whole number (such as `abc` or `1.5x`), a gain, limit, pole, step or
frequency that is not above zero, or a negative noise density stops vvp with a non-zero exit and names the
plusarg. When a plusarg is given twice, Icarus takes the first. The step is shortened where needed so that one
IF period holds a whole number of steps, and the line starting `sweep` gives the step that was used. The noise
starts again from `seed` at each power, so a point gives the same result whatever the sweep around it.

Give `settle` at least five time constants of the IF pole, `5 / (2 pi if_pole)`. 20 ns covers a pole of 40 MHz
and above, and a lower pole needs a longer settle. Build the model and run a 40-point sweep like this:

```
make model
vvp -n build/model/whippet_rx.vvp +f_rf=2.46e9 +f_lo=2.44e9 +pin_ratio=0.5 +lna_gain=6.0 \
    +lna_limit=0.4 +mixer_gain=2.0 +mixer_limit=0.6 +imbalance_db=0.3 +phase_error_deg=5.0 \
    +if_pole=60e6 +noise_density=0 +seed=11 +p_start_dbm=-45 +p_stop_dbm=-6 +p_step_db=1 \
    +settle=20e-9 +step=2e-12
```

That sweep took 11 to 12 s on one core of this machine. Its parameters are the test case
`tests/cases/model_known.args` and not figures of the circuit. At -60 dBm this case gives 21.1263 dB
against the exact 21.1261 dB, and a Q lead of 94.998 degrees against 95. The residue comes from the 20 ns settle,
since a 60 ns settle at a 1 ps step gives 95.000 degrees. `tests/test_model.py` checks the small-signal gain,
imbalance and phase, the tanh compression of each stage, repeatable noise, and the failures on bad plusargs. It
compiles the model into its own temporary folder and needs `iverilog` and `vvp` on PATH.
