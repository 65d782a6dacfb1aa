v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
T {@symname} -50 -100 0 0 0.3 0.3 {}
T {@name} -50 85 0 0 0.3 0.3 {}
T {========================================
gotrim_cmp.sym
Symbol of the calibration comparator
========================================} -60 120 0 0 0.2 0.2 {hide=true}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 100 0 80 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
L 4 -80 -40 -60 -40 {}
T {INP} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=INN dir=in}
L 4 -80 -10 -60 -10 {}
T {INN} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=CLK dir=in}
L 4 -80 30 -60 30 {}
T {CLK} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=EN dir=in}
L 4 -80 60 -60 60 {}
T {EN} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 4 60 0 80 0 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
