# Replica loop that replica.choose gives for M1 and M2 of the record of d1c72a1 (88 fingers each,
# L 0.13 um) at 2.55 mA, with Mb of 4 fingers. Test input of tests/test_replica.py and tests/test_startup.py.
devices:
  Mb:
    model: sg13_lv_nmos
    l_um: 0.13
    w_um: 10.0
    fingers: 4
  Mbc:
    model: sg13_lv_nmos
    l_um: 0.13
    w_um: 2.5
    fingers: 1
  Mbk:
    model: sg13_lv_nmos
    l_um: 0.13
    w_um: 2.5
    fingers: 1
bias:
  replica:
    source_ua: 166.0
    sink_ua: 50.0
    rlvl_ohm: 7130.0
