# Corner case: a MOS section the kit does not have
tt:
  mos: mos_xx
  res: res_typ
  cap: cap_typ
  temp_c: 27
  vdd_v: 1.2
  topmetal_rsh_factor: 1.0
