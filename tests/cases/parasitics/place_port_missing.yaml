ground: VSS
lead_ph:
  COMMON: {cell: top, port: VSUB}
node_c_ff:
  MID: {cell: top, net: MID}
