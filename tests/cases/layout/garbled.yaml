devices:
  M1: {model: sg13_lv_nmos, w_um: [40.0, l_um: 0.13
