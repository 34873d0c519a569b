ground: VSS
lead_ph:
  COMMON: {cell: top, port: VSS, pin: 3}
node_c_ff:
  MID: {cell: top, net: MID}
