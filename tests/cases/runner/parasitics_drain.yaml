node_c_ff: {DRAIN: 10.0, RFOUT: 0.0, BASE: 0.0, EMIT: 0.0}
lead_ph: {LS: 0.0, LG: 0.0, LD: 0.0}
coupling_k: {}
