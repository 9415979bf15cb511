# Test half circuit for the noise model against ngspice, in SI units.
# Ct = Cgs + Cex is about 219 fF at the bias and Ls gives omega_T Ls = Rs. Lg + Ls
# resonates at 4 GHz with Cc in series with Ct + 2 Cgd, because the cascode holds
# M1's gain near -1 and so doubles Cgd at the gate. Lp resonates with Cp + Cpad
# there, and VB sets about 2.55 mA in M1.
corner: tt
device:
  model: sg13_lv_nmos
  w_um: 220.0
  l_um: 0.13
  fingers: 88
bias:
  vb_v: 0.543
  vdd_v: 1.2
elements:
  rs_ohm: 50.0
  lp_h: 2.0e-9
  cp_f: 7.5e-13
  cpad_f: 4.0e-14
  cc_f: 1.0e-12
  lg_h: 5.2e-9
  cgnet_f: 4.0e-14
  rg_ohm: 5000.0
  cex_f: 6.0e-14
  ls_h: 3.5e-10
  ll_h: 2.0e-9
  rl_ohm: 300.0
  cmix_f: 1.0e-13
  spiral_q: 15.0
  mim_q: 50.0
  q_frequency_hz: 4.0e+9
