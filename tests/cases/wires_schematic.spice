* ----------------------------------------------------------------------------
* wires_schematic.spice  hand-written track estimates for the schematic core
* ----------------------------------------------------------------------------
* Plausible values in the layout script's format, for the wires bench on the
* schematic view until the new core is drawn. The shares are of the elements
* at tt (Rf1 163 ohm, Rf2 430 ohm, Rs2 18.5 ohm); the currents are at code 29.

* Rf1's F1 end to the Cf1 array
Rw_f1      f1     f1_rf1     0.4
*.move xrf1 f1 f1_rf1
*.path f1 element=rf1 ohm=0.4 share_pct=0.245 amps=0 density_ratio=0 via_ratio=0

* S2 strap from M2's source and Cf1 to Rs2
Rw_s2      s2     s2_rs2     0.1
*.move xrs2_0 s2 s2_rs2
*.path s2 element=rs2 ohm=0.1 share_pct=0.54 amps=0.0082 density_ratio=0.12 via_ratio=0.17

* star of M1, the mirrors and the replica pair to the VSS pin
Rw_star    vss    vss_star   0.05
*.move xm1 vss vss_star
*.move xmb vss vss_star
*.move xmb2 vss vss_star
*.move xmra vss vss_star
*.move xmrb vss vss_star
*.path star element=none ohm=0.05 share_pct=0 amps=0.0159 density_ratio=0.21 via_ratio=0.10

* D1 from the cascode drains to M2's gate and Rf2
Rw_d1      d1     d1_m2      0.5
*.move xm2 d1 d1_m2
*.move xrf2a d1 d1_m2
*.path d1 element=rf2 ohm=0.5 share_pct=0.116 amps=0 density_ratio=0 via_ratio=0

* OUT from the pin to M2, MPC2 and Rf2
Rw_out     out    out_m2     0.2
*.move xm2 out out_m2
*.move xmpc2 out out_m2
*.move xrf2b out out_m2
*.path out element=rf2 ohm=0.2 share_pct=0.047 amps=0 density_ratio=0 via_ratio=0
