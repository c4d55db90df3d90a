* a device whose terminals the script cannot place
.subckt strip pad vdd33 iovss
XD1 vdd33 pad iovss diodevdd_2kv
XM1 pad vdd33 iovss iovss sg13_hv_nmos w=1u l=0.45u
.ends
