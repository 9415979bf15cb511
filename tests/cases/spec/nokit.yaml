# Spec case: a kit that does not exist
block: uwb_lna
kit: nokit
