# Spec case: no kit named
block: uwb_lna
