v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 80 0 100 0 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=EN dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=MODE dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TRIM0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TRIM1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIM2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=TRIM3 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=TRIM4 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=TRIM5 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VREF dir=out}
T {@symname} -40 -95 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {VDD} 5 -97 0 0 0.2 0.2 {}
T {VSS} 5 82 0 0 0.2 0.2 {}
T {EN} -75 -74 0 0 0.2 0.2 {}
T {MODE} -75 -54 0 0 0.2 0.2 {}
T {TRIM0} -75 -34 0 0 0.2 0.2 {}
T {TRIM1} -75 -14 0 0 0.2 0.2 {}
T {TRIM2} -75 6 0 0 0.2 0.2 {}
T {TRIM3} -75 26 0 0 0.2 0.2 {}
T {TRIM4} -75 46 0 0 0.2 0.2 {}
T {TRIM5} -75 66 0 0 0.2 0.2 {}
T {VREF} 75 -4 0 1 0.2 0.2 {}
