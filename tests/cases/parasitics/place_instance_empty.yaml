ground: VSS
lead_ph:
  LA: {cell: top, instance: "", pin: 2}
node_c_ff:
  MID: {cell: top, net: MID}
