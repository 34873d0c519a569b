ground: VSS
lead_ph:
  L A: {cell: top, instance: XA, pin: 2}
node_c_ff:
  MID: {cell: top, net: MID}
