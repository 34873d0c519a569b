node_c_ff: {EMIT: true}
