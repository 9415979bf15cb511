block: uwb_lna
kit: [ihp-sg13g2
