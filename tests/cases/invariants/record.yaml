# Test record of the invariant checker. python -m yucsize.size (yucsize/size.py) wrote it, and it is kept
# here as written, apart from this header, so that the tests do not follow later sizings.
block: uwb_lna
kit: ihp-sg13g2
devices:
  M1:
    model: sg13_lv_nmos
    l_um: 0.13
    w_um: 220.0
    fingers: 88
    units: 4
  M2:
    model: sg13_lv_nmos
    l_um: 0.13
    w_um: 220.0
    fingers: 88
  dummy:
    model: sg13_lv_nmos
    l_um: 0.13
    w_um: 5.0
    fingers: 2
    count: 2
bias:
  M1:
    corner: tt
    id_ma: 2.55
    target_gm_id: 12.0
    gm_id: 12.3
    gm_ms: 31.4
    vgs_v: 0.551
    vds_v: 0.45
  half:
    replica_fingers: 4
    ratio: 22.0
    id_ma:
      tt: 2.65
      ss_hot: 2.37
      ff_cold: 2.88
    drain_v:
      tt: 0.596
      ss_hot: 0.472
      ff_cold: 0.717
reasons:
  M1: Moderate inversion at a gm/ID of 12 S/A gives about 31 mS from the core current.
    At 15 S/A the sweep asks for twice the width (about 440 um), whose gate capacitance
    would take up most of the Ct that the band match needs and leave Cex little to
    tune. At 10 S/A gm falls by a sixth. Fingers of 2.5 um keep each finger's gate
    resistance low in the band, and the finger count is a multiple of 8, so each of
    the four common-centroid units has an even finger count with sources on both outer
    strips.
  M2: The cascode matches M1, so its gate-source voltage stays close to M1's and M1
    keeps its drain headroom at ss_hot and 1.08 V. Its drain capacitance lies on the
    output and is tuned out by the load.
  dummy: One dummy of two fingers at each end of the M1 row, at the units' finger
    width, so that every unit of the pair sees the same poly on both sides.
  half: The current of one half at each corner, from an operating-point run of M1
    and M2 as recorded. M1's gate is fed by a diode-connected slice of M1 (replica_fingers
    of its fingers) carrying the core current divided by ratio, with VCAS and the
    drain at the corner's VDD. The layout sizes every DC wire and via array for the
    highest of these currents.
network:
  elements:
    lp_h: 2.72e-09
    cp_f: 4.53e-13
    cc_f: 2.59e-12
    lg_h: 2.21e-09
    cex_f: 3.87e-13
    ls_h: 8.51e-10
    ll_h: 5.66e-09
    rl_ohm: 413.0
    rg_ohm: 5000.0
    cbyp_f: 5.0e-12
  estimates:
    cpad_f: 6.0e-14
    cgnet_f: 4.0e-14
  losses:
    spiral_q: 15.0
    mim_q: 50.0
    q_frequency_hz: 4000000000.0
  bands:
    cex_f:
    - 3.61e-13
    - 3.87e-13
    lg_h:
    - 2.2e-09
    - 2.22e-09
    cc_f:
    - 2.58e-12
    - 3.16e-12
    lp_h:
    - 2.23e-09
    - 2.74e-09
    cp_f:
    - 3.71e-13
    - 4.56e-13
    ll_h:
    - 5.66e-09
    - 5.66e-09
    rl_ohm:
    - 413.0
    - 504.0
    ls_h:
    - 8.1e-10
    - 8.52e-10
  predicted:
    s11_worst_db:
      tt: -13.28
      ss_hot: -12.5
      ff_cold: -12.59
    gain_least_db:
      tt: 18.32
      ss_hot: 17.5
      ff_cold: 18.97
    gain_greatest_db:
      tt: 21.5
      ss_hot: 20.46
      ff_cold: 22.37
    nf_ss_hot_db: 4.58
