ground: VSS
lead_ph:
  LA: {cell: top, instance: XA, pin: 2}
node_c_ff:
  MID: {cell: top, net: MID X}
