node_c_ff: {DRAIN: 10.0}
wire_ohm: {LS: 0.5}
