node_c_ff: {DRAIN: ten}
