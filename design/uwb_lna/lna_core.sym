v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist lna_core"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
T {lna_core} -50 -15 0 0 0.2 0.2 {}
T {@name} -50 165 0 0 0.2 0.2 {}

L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=GP dir=inout}
T {GP} -55 -5 0 0 0.15 0.15 {}

L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=GN dir=inout}
T {GN} -55 15 0 0 0.15 0.15 {}

L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SP dir=inout}
T {SP} -55 35 0 0 0.15 0.15 {}

L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SN dir=inout}
T {SN} -55 55 0 0 0.15 0.15 {}

L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=OUTP dir=inout}
T {OUTP} -55 75 0 0 0.15 0.15 {}

L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=OUTN dir=inout}
T {OUTN} -55 95 0 0 0.15 0.15 {}

L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VCAS dir=inout}
T {VCAS} -55 115 0 0 0.15 0.15 {}

L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VSS dir=inout}
T {VSS} -55 135 0 0 0.15 0.15 {}

