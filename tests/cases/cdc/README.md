Hand-written cases for tests/test_cdc.py: small two-clock modules (*.sv, the module named as the
file) with a known count of unsynchronised crossings, and garbled.json, a netlist cut short.
