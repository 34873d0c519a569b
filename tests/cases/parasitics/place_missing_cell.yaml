ground: VSS
lead_ph:
  LA: {cell: middle, instance: XA, pin: 2}
node_c_ff:
  MID: {cell: top, net: MID}
