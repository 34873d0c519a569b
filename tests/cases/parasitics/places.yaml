ground: VSS
lead_ph:
  LA: {cell: top, instance: XA, pin: 2}
  LC: {cell: leaf, instance: XC, pin: 1}
  LR: {cell: top, instance: XR, pin: 1}
node_c_ff:
  MID: {cell: top, net: MID}
  N1: {cell: leaf, net: N1}
