# Estimates test case: totals 103.5, 37.5 and 42 fF
estimates:
  cpad_f:
  - value_f: 6.0e-14
    run: No run. A stated estimate of the pad on RFIN.
  - value_f: 4.35e-14
    run: klayout-pex 0.11.1 2.5D of lna_input, net RFIN, commit 94e9cb2. Left out 1.5 fF on spiral1_body.
  cgnet_f:
  - value_f: 3.75e-14
    run: klayout-pex 0.11.1 2.5D of lna_core, net GP, commit 94e9cb2.
  - value_f: 0.0
    run: No run. The route from G to GP is not drawn yet.
  cout_f:
  - value_f: 4.2e-14
    run: klayout-pex 0.11.1 2.5D of lna_core, net OUTP, commit 94e9cb2.
