* lna_input extracted by yucsize.extract with klayout-pex 0.11.1 2.5D (mode CC) from a hand-written test case
* RFIN 45 fF with 83 fF on spiral1_sub, G 32.5 fF with 82 fF on spiral2_sub
.subckt lna_input RFIN G VSS
X$1 RFIN VSS cap_cmim w=2e-05 l=2e-05 m=1
X$2 spiral2_LA RFIN cap_cmim w=4e-05 l=4e-05 m=1
Xspiral1 VSS RFIN VSS inductor2 w=12e-6 s=2.1e-6 d=247.67e-6 nr_r=2 oxide=0
Cspiral1_la VSS spiral1_sub 83f
Cspiral1_lb RFIN spiral1_sub 83f
Rspiral1_sub spiral1_sub VSS 811.7
Cspiral1_sub spiral1_sub VSS 65f
Xspiral2 spiral2_LA G VSS inductor2 w=12e-6 s=2.1e-6 d=244.83e-6 nr_r=2 oxide=0
Cspiral2_la spiral2_LA spiral2_sub 82f
Cspiral2_lb G spiral2_sub 82f
Rspiral2_sub spiral2_sub VSS 819.5
Cspiral2_sub spiral2_sub VSS 64f
* wiring
C1 G VSS 30f
C2 G spiral2_LA 2.5f
C3 RFIN VSS 39.5f
C4 RFIN spiral2_LA 5.5f
.ends lna_input
