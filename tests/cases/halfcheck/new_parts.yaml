# Entries of a record of the new kind for tests/test_halfcheck.py, which puts them on the
# record of commit d1c72a1 in place of its diode replica and its spiral Q. The replica is
# Mb of 4 fingers, Mbc of 4, Rlvl of 6 kohm, 150 uA in and 50 uA out, and the spirals are
# the geometries solved for that record's inductances.
devices:
  Mb: {model: sg13_lv_nmos, l_um: 0.13, w_um: 10.0, fingers: 4}
  Mbc: {model: sg13_lv_nmos, l_um: 0.13, w_um: 10.0, fingers: 4}
  Mbk: {model: sg13_lv_nmos, l_um: 0.13, w_um: 2.5, fingers: 1}
bias:
  replica: {source_ua: 150.0, sink_ua: 50.0, rlvl_ohm: 6000.0}
network:
  estimates: {cout_f: 2.0e-14}
  spirals:
    lp: {w_um: 12.0, s_um: 2.1, d_um: 247.67, turns: 2}
    lg: {w_um: 12.0, s_um: 2.1, d_um: 244.83, turns: 2}
    ls: {w_um: 10.0, s_um: 2.1, d_um: 96.63, turns: 2}
    ll: {w_um: 10.0, s_um: 2.1, d_um: 171.65, turns: 4}
