# Layout case: an odd finger count, three units of three fingers per device
devices:
  M1: {model: sg13_lv_nmos, w_um: 22.5, l_um: 0.13, fingers: 9, units: 3}
  M2: {model: sg13_lv_nmos, w_um: 22.5, l_um: 0.13, fingers: 9}
  dummy: {model: sg13_lv_nmos, w_um: 5.0, l_um: 0.13, fingers: 2, count: 2}
bias:
  half:
    id_ma: {tt: 0.5, ss_hot: 0.45, ff_cold: 0.55}
