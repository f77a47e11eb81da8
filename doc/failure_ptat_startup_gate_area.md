# The self-cascode core was too slow to settle after the supply ramp

The first self-cascode version hung every output mirror directly on the core's pb and used a large
nMOS pair (XMN2's top device 2560 um wide). Its supply rejection was the best we saw (IB_LNA moved
2.28 % from 1.62 to 1.98 V at code 011), but the whole front end's start-up row read 2.07 us at tt
(`signoff sim signoff/bukaro.toml startup --corner tt` on that working netlist, schematic), over the
2 us limit.

The cause was the core loop. About 200 self-cascode fingers on pb and the wide pair on nb made the
loop settle with a time constant near 0.45 us. The supply ramp pushes the core about 7 % high, and
the DAC's pq, a small difference of large currents, turned that into IB_LNA 25 % high at the end of
the ramp.

We moved every output onto its own reference po, fed from nc through a cascoded nMOS copy, so that
only the core's own mirrors load pb, and shrank the pair to w=20 l=2 under w=160 l=1 (eight times
that for XMN2). The block alone now settles within 0.37 to 0.54 us of the ramp's end
(`signoff sim signoff/bukaro.toml ptat_ramp --corner C`) and the whole front end within 0.52 to
1.13 us at the four corners. The smaller pair lets the core move 0.42 % over the supply instead of
0.37 %, which the sinks' cascode (`doc/failure_ptat_dac_sink_supply.md`) more than pays back.
