* a strip from a pin to one device
.subckt strip pad vdd33 iovss
XD1 vdd33 pad iovss diodevdd_2kv
.ends
