v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist lna_input"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 60 -20 60 60 {}
T {lna_input} -50 -15 0 0 0.2 0.2 {}
T {@name} -50 65 0 0 0.2 0.2 {}

L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RFIN dir=inout}
T {RFIN} -55 -5 0 0 0.15 0.15 {}

L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=G dir=inout}
T {G} -55 15 0 0 0.15 0.15 {}

L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {VSS} -55 35 0 0 0.15 0.15 {}

