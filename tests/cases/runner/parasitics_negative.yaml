lead_ph: {LG: -1.0}
