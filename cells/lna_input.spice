* lna_input, netlisted by xschem from lna_input.sch by python -m yucsize.views
.subckt lna_input RFIN G VSS
*.PININFO RFIN:B G:B VSS:B
XLp VSS RFIN VSS inductor2 w=12u s=2.1u d=247.67u nr_r=2
XCp RFIN VSS cap_cmim w=18.885u l=18.885u m=1
XCc X RFIN cap_cmim w=38.07u l=38.07u m=1
XLg X G VSS inductor2 w=12u s=2.1u d=244.83u nr_r=2
.ends
