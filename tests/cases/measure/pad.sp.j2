* Resistive 6 dB T pad for 50 ohm, noise at {{ temp_c }} C
.temp {{ temp_c }}

* Source and load without noise of their own
VS in 0 dc 0 ac 1
RS in a 50 noisy={{ source_noisy }}
RL out 0 50 noisy=0

* Pad
R1 a mid {{ series_ohm }}
R2 mid 0 {{ shunt_ohm }}
R3 mid out {{ series_ohm }}

.control
set num_threads=1

* Write densities in V^2/Hz, as ngspice writes V/sqrt(Hz) by default
set sqrnoise
noise v(out) VS lin 20 3.1e9 5e9 1

* Write one scale column and a header
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{ output }} {{ vectors }}
quit
.endc
.end
