* A subcircuit that holds only another block, for tests/test_devices.py
.subckt holder A B VSSA
X1 A B VSSA pair
.ends holder
