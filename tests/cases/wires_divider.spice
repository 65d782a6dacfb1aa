* ----------------------------------------------------------------------------
* wires_divider.spice  track estimate of the divider case
* ----------------------------------------------------------------------------
Rw_bot     vss    vss_bot    500
*.move xrbot vss vss_bot
*.path bot element=none ohm=500 share_pct=50 amps=0.0004 density_ratio=0.1 via_ratio=0.3
