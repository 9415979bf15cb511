# Layout case: the even record without the currents of one half
devices:
  M1: {model: sg13_lv_nmos, w_um: 40.0, l_um: 0.13, fingers: 16, units: 4}
  M2: {model: sg13_lv_nmos, w_um: 40.0, l_um: 0.13, fingers: 16}
  dummy: {model: sg13_lv_nmos, w_um: 5.0, l_um: 0.13, fingers: 2, count: 2}
