lead_ph: {LA: 20, COMMON: 12}
node_c_ff: {MID: 3}
