v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* gotrim_sensor.sym    replica-pair transconductance sensor
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 170 100 170 {}
L 4 -100 -10 -100 170 {}
L 4 100 -10 100 170 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=VBN dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=VCAS dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=IDIV dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=EN dir=in}
B 5 -122.5 127.5 -117.5 132.5 {name=RDP dir=in}
B 5 -122.5 147.5 -117.5 152.5 {name=RDN dir=in}
B 5 117.5 7.5 122.5 12.5 {name=RGP dir=out}
B 5 117.5 27.5 122.5 32.5 {name=RGN dir=out}
B 5 117.5 47.5 122.5 52.5 {name=RCG dir=out}
B 5 117.5 67.5 122.5 72.5 {name=SNS dir=out}
B 5 117.5 87.5 122.5 92.5 {name=TAP dir=out}
L 7 -120 10 -100 10 {}
T {VDD} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
T {VSS} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
T {VBN} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
T {VCAS} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
T {IDIV} -95 84 0 0 0.2 0.2 {}
L 7 -120 110 -100 110 {}
T {EN} -95 104 0 0 0.2 0.2 {}
L 7 -120 130 -100 130 {}
T {RDP} -95 124 0 0 0.2 0.2 {}
L 7 -120 150 -100 150 {}
T {RDN} -95 144 0 0 0.2 0.2 {}
L 7 100 10 120 10 {}
T {RGP} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
T {RGN} 95 24 0 1 0.2 0.2 {}
L 7 100 50 120 50 {}
T {RCG} 95 44 0 1 0.2 0.2 {}
L 7 100 70 120 70 {}
T {SNS} 95 64 0 1 0.2 0.2 {}
L 7 100 90 120 90 {}
T {TAP} 95 84 0 1 0.2 0.2 {}
T {@symname} -60 175 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.25 0.25 {}
