* ----------------------------------------------------------------------------
* gotrim.spice  top level of the calibrated gain block
* ----------------------------------------------------------------------------
* Hand-written. The leaf cells come from their xschem schematics.

.subckt gotrim VDD VSS IN OUT IREF CLK D0 D1 D2 D3 D4 EN CMP

* bias DAC and amplifier
xdac    VDD VSS IREF D0 D1 D2 D3 D4 VBN IDIV         gotrim_dac
xcore   VDD VSS IN OUT VBN VCAS RGP RGN RDP RDN RCG  gotrim_core

* calibration sensing
xsensor VDD VSS VBN VCAS IDIV EN RDP RDN RGP RGN RCG SNS TAP  gotrim_sensor
xcmp    VDD VSS SNS TAP CLK EN CMP                    gotrim_cmp

.ends gotrim
