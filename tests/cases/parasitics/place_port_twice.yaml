ground: VSS
lead_ph:
  COMMON: {cell: top, port: VSS}
  AGAIN: {cell: top, port: vss}
node_c_ff:
  MID: {cell: top, net: MID}
