block: uwb_lna
devices:
  M1: {model: sg13_lv_nmos, l_um: 0.13
  M2: [unclosed
