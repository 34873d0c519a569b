# Stand-in parasitic file: 10 fF more on the drain, nothing else.
node_c_ff: {DRAIN: 10.0}
lead_ph: {}
coupling_k: {}
