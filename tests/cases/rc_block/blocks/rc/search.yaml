cells: [rc]
tunables:
  devices.r1.l_um: {low: 2.0, high: 20.0, step: 0.01, cells: [rc]}
  devices.c1.w_um: {low: 5.0, high: 40.0, step: 0.01, cells: [rc]}
follows: [devices.c1.l_um]
designer:
  design.fc_mhz: {low: 50, high: 200, step: 1, continuous: true}
  devices.r1.l_um: {low: 2.0, high: 20.0, step: 0.01}
