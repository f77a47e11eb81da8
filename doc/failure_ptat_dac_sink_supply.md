# The DAC's sinks followed the supply through pq

pq sits one pMOS Vsg below VDD, so the DAC's nMOS sinks see the whole supply step across them. With
self-cascode sinks alone, and a smaller core and mirrors tried for the start-up of
`doc/failure_ptat_startup_gate_area.md`, pq moved 10.7 % from 1.62 to 1.98 V and IB_LNA 3.3 % at
code 011 (a scratch deck of the block at tt, schematic, not kept), over the 3 % aim. pq is a difference of currents 13 to 19 times its size, so a small
error in the sinks comes out large.

All sinks now drain into one node, sinksum, and a single cascode XMsink_cas carries their sum to pq.
Its gate vcn is a long nMOS diode fed with 1 uA from the core, so the sinks sit at 0.19 to 0.30 V at
every corner whatever the supply does. IB_LNA now moves 1.83 % at code 011 and 0.96 % at code 100 at
tt (`signoff sim signoff/bukaro.toml ptat_outputs --corner tt`). The sources need no cascode of their
own, because they see pq against VDD.

The sinks' headroom cannot grow much. At ss, 85 C and code 011 pq falls to 0.57 V, and the cascode
needs its own Vds above sinksum.
