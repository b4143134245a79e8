# Netlist reader lost continued port lists

The terminal check read a cell's ports from the `.subckt` line alone. xschem breaks a long port list onto `+` lines, so capbank (24 ports) and varactor_dac (28 ports) came back with only the ports on the first line, and `cell_nodes` would have refused both cells as a port-order mismatch. The reader also took the model from a fixed word position, which holds only for four-terminal devices.

There is now one reader, measure/netlist.py. It joins continuation lines, keeps `{...}` parameter expressions as one word, takes the model as the last word ahead of the parameters, and refuses an unclosed or nested `.subckt`. measure/terminals.py reads devices through it, and `flatten` gives every device below a placed cell with hierarchical node names for benches that check devices inside a level. On the committed leaf netlists the new reader finds the same MOS and HBT devices as the old one in every cell, and the full port lists of capbank and varactor_dac. Check: `python3 -m pytest -q tests/test_netlist.py tests/test_terminals.py`.
