v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* gotrim_core.sym      multiple-feedback amplifier pair and its bias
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
L 4 -100 130 100 130 {}
L 4 -100 -10 -100 130 {}
L 4 100 -10 100 130 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=IN dir=in}
B 5 117.5 7.5 122.5 12.5 {name=OUT dir=out}
B 5 117.5 27.5 122.5 32.5 {name=VBN dir=inout}
B 5 117.5 47.5 122.5 52.5 {name=VCAS dir=out}
B 5 -122.5 67.5 -117.5 72.5 {name=RGP dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=RGN dir=in}
B 5 117.5 67.5 122.5 72.5 {name=RDP dir=out}
B 5 117.5 87.5 122.5 92.5 {name=RDN dir=out}
B 5 -122.5 107.5 -117.5 112.5 {name=RCG dir=in}
L 7 -120 10 -100 10 {}
T {VDD} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
T {VSS} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
T {IN} -95 44 0 0 0.2 0.2 {}
L 7 100 10 120 10 {}
T {OUT} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
T {VBN} 95 24 0 1 0.2 0.2 {}
L 7 100 50 120 50 {}
T {VCAS} 95 44 0 1 0.2 0.2 {}
L 7 -120 70 -100 70 {}
T {RGP} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
T {RGN} -95 84 0 0 0.2 0.2 {}
L 7 100 70 120 70 {}
T {RDP} 95 64 0 1 0.2 0.2 {}
L 7 100 90 120 90 {}
T {RDN} 95 84 0 1 0.2 0.2 {}
L 7 -120 110 -100 110 {}
T {RCG} -95 104 0 0 0.2 0.2 {}
T {@symname} -60 135 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.25 0.25 {}
