* ----------------------------------------------------------------------------
* wires_fingers_wires.spice  track estimates of the finger case
* ----------------------------------------------------------------------------
Rw_star    vss    vss_star   0.05
Rw_link    vss_star vss_m1   0.01
*.move xm1 vss vss_m1
*.path star element=none ohm=0.06 share_pct=0 amps=0.0159 density_ratio=0.21 via_ratio=0.1

Rw_s2      s2     s2_rs2     0.1
*.move xrs2_1 s2 s2_rs2
*.move xrs2_0 s2 s2_rs2
*.path s2 element=rs2 ohm=0.1 share_pct=0.54 amps=0.0082 density_ratio=0.12 via_ratio=0.17

Rw_cf1     s2     s2_cf1     0.02
*.move xcf1 s2 s2_cf1
*.path cf1 element=none ohm=0.02 share_pct=0 amps=0 density_ratio=0 via_ratio=0

Rw_f1      f1     f1_rf1     0.4
*.move xrf1 f1 f1_rf1
*.path f1 element=rf1 ohm=0.4 share_pct=0.245 amps=0 density_ratio=0 via_ratio=0.62
