# A .param in the block shifts the kit's thresholds

The DAC sizes were first written as a `.param step=6` inside the subcircuit, with `w={step}` and
`nf={step}` on the kit devices. In ngspice 45 a kit device whose w or nf is an expression of such a
parameter gets a threshold about 3 mV lower at ss than the same device with literal sizes (0.591 V
against 0.594 V for nfet_01v8 w=6 l=2 nf=6 at 0.75 V). At ss the DAC's sinks ran 1.5 % high, and
the code spread changed from 7.2 % to 4.6 % without any change to the circuit.

All sizes in `blocks/bukaro_ptat.spice` are literal now. The DAC step is described in the comment
above the DAC instead. A device in a subcircuit with a `.param` line but literal sizes is not
affected.
