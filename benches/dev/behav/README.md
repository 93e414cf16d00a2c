# Behavioural stand-ins (development only)

Each file defines a subcircuit with the same name and ports as the block in `analog/`, built from
B-sources, ideal switches and XSPICE gates. They served to close the first loop before any block was
transistors (`benches/dev/loop_dev.py`), and then let each block be swapped in one at a time. No
sign-off bench uses them.
