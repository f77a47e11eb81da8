# Top: wiring too close to the follower's MIM and a notch at the detector's RFOUT pin

The first draw of `layout/bukaro.tcl` passed LVS and the LEF check, but DRC of the top
(`signoff run signoff/bukaro_macro.toml --only drc,lvs`) found two faults in the top's own wiring.
The leaves were clean, as they are in `signoff/bukaro_core.toml`.

The follower's VSS strap ran down the gap between the follower and the LNA 0.5 um from the
follower's edge, where XCfilt's MIM comes within a micron of it. Magic reported capm.11 (metal3 that
is not the capacitor's own plate within 1.34 um of the MIM) at ten places. The strap now starts
1.6 um from the follower's edge.

The metal3 bridge between the detector's and the follower's RFOUT pins was 3 um tall and centred
on the follower's pin. The detector's pin is only 4 um tall at its edge, with wider metal3 behind
it, so the bridge left a step 0.2 to 0.4 um from that metal3 (met3.2, met3.3d in Magic and m3.3cd in
KLayout). The bridge is now 2 um tall and lies inside the height of both pins.
