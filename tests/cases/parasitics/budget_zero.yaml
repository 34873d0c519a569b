lead_ph: {LS: 0, GATE: 0, CGGND: 0, LG: 0, LD: 0}
node_c_ff: {DRAIN: 0, BASE: 0, EMIT: 0, RFIN: 0, RFOUT: 0}
coupling_k: {LG_LD: 0, LG_LS: 0, LS_LD: 0}
