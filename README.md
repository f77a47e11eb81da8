# Bukaro

Bukaro is a 401.635 MHz low-noise amplifier hard macro on SKY130 at 1.8 V for the receiver of a
satellite environmental data-collection radio. An inductively degenerated cascode is biased by a
trimmed PTAT current so that its noise figure stays nearly flat from -40 to 85 C. A common-drain
follower drives the 50 ohm output, a self-cascode PTAT reference with start-up and a 3-bit slope code
sets the bias, and an envelope detector reads the gain on an analog test bus.

## State

Nothing of the circuit is built yet. The blocks, the package model, the benches and the measurements
are listed in `signoff/pending`, which CI prints, with every row of the specification. No figure has
been measured, so there is no table of results yet.

| block | file | state |
|---|---|---|
| cascode LNA | `blocks/bukaro_lna.spice` | not written |
| output follower | `blocks/bukaro_buf.spice` | not written |
| PTAT reference, slope DAC | `blocks/bukaro_ptat.spice` | not written |
| envelope detector, test mux | `blocks/bukaro_det.spice` | not written |

## Commands

```
make sim CORNER=tt VDD=1.8 TEMP=27   # sets up the Python environment, then runs the front end (fails until the rf bench exists)
make test                            # pytest, then signoff run signoff/bukaro.toml, then prints signoff/pending
```

CI runs `bash .ci/run`, which checks the tools and calls `make test`.

## Tools

- ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS signs
  the macro off. SIGNOFF OPEN means that everything that failed is on the pending list.
- Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, installed into `.venv` by `make setup`.
