# Metal3 and via2 too close to a MIM

Magic's DRC found two MIM rules broken by wiring that passed beside the capacitors.

In the buffer, the sinkg drop in metal3 came within 1.17 um of XCfilt's MIM, against 1.34 um for
metal3 that is not the capacitor's own bottom plate (capm.11). The drop and the metal4 bar of the
top plates now sit 0.4 um higher.

In the LNA, the via2 that takes each VSS vertical onto the VSS sheet lay under the edge of XCtank's
MIM (capm.8). The sheet now reaches 1.1 um below the tank row at those two places and the via2 sits
there.
