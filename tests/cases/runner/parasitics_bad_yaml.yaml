node_c_ff: {DRAIN: 10.0
