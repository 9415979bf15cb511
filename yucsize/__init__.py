"""yucsize, a sizing tool for UWB receive front ends."""
