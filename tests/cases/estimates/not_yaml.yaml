estimates:
  cpad_f: [{value_f: 6.0e-14, run: "open
