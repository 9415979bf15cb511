# lna_input test record: the sizing record of commit d1c72a1, written by python -m yucsize.size,
# unchanged, so it has no network.spirals section.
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
  network: Ls follows from omega_T Ls = Rs at tt for each Ct. Cex, Lg, Cc, Lp, Cp,
    LL and RL come from a differential evolution search, with a fixed seed and generation
    count, over the closed forms at tt, ss_hot and ff_cold. It holds S11 below -12.5
    dB and the gain above 17.5 dB at every corner, keeps the gain within 4 dB over
    the band, and then seeks the least NF at ss_hot. The spirals are taken at Q 15
    and the MIM capacitors at Q 50 at 4 GHz, with 60 fF of pad on RFIN and 40 fF on
    the gate net. Rg gives each gate a 7.5 ns time constant, and Cbyp is the largest
    value tried whose start-up at ss_hot leaves 25 ns of the 100 ns target to the
    DAC gate line and the PMOS mirror.
network:
  elements:
    lp_h: 2.34e-09
    cp_f: 5.38e-13
    cc_f: 2.18e-12
    lg_h: 2.31e-09
    cex_f: 3.76e-13
    ls_h: 8.34e-10
    ll_h: 5.69e-09
    rl_ohm: 416.0
    rg_ohm: 2630.0
    cbyp_f: 3.3e-12
  estimates:
    cpad_f: 6.0e-14
    cgnet_f: 4.0e-14
  losses:
    spiral_q: 15.0
    mim_q: 50.0
    q_frequency_hz: 4000000000.0
  bands:
    cex_f:
    - 3.5e-13
    - 3.78e-13
    lg_h:
    - 2.29e-09
    - 2.7e-09
    cc_f:
    - 2.15e-12
    - 2.66e-12
    lp_h:
    - 1.92e-09
    - 2.41e-09
    cp_f:
    - 4.4e-13
    - 5.48e-13
    ll_h:
    - 5.69e-09
    - 5.71e-09
    rl_ohm:
    - 414.0
    - 508.0
    ls_h:
    - 7.93e-10
    - 8.37e-10
    rg_ohm:
    - 2470.0
    - 3210.0
    cbyp_f:
    - 2.7e-12
    - 3.38e-12
  predicted:
    s11_worst_db:
      tt: -14.02
      ss_hot: -12.5
      ff_cold: -12.63
    gain_least_db:
      tt: 18.35
      ss_hot: 17.51
      ff_cold: 19.0
    gain_greatest_db:
      tt: 21.58
      ss_hot: 20.53
      ff_cold: 22.46
    nf_ss_hot_db: 4.59
    startup_ns:
      tt: 59.0
      ss_hot: 74.6
      ff_cold: 47.3
    time_constants_ss_hot_ns:
      VB: 2.68
      VB gates: 4.56
      gate 1: 8.96
      gate 2: 8.96
