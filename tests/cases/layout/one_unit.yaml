# Layout case: one unit per device, which has no common centroid
devices:
  M1: {model: sg13_lv_nmos, w_um: 10.0, l_um: 0.13, fingers: 4, units: 1}
  M2: {model: sg13_lv_nmos, w_um: 10.0, l_um: 0.13, fingers: 4}
  dummy: {model: sg13_lv_nmos, w_um: 5.0, l_um: 0.13, fingers: 2, count: 2}
bias:
  half:
    id_ma: {tt: 0.5, ss_hot: 0.45, ff_cold: 0.55}
