lead_ph: [LS, 20.0]
