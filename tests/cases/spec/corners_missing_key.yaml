# Corner case: no supply voltage
tt:
  mos: mos_tt
  res: res_typ
  cap: cap_typ
  temp_c: 27
  topmetal_rsh_factor: 1.0
