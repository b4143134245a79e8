# d_cosim bench expected the reset code

After the filter began passing the preset straight to its output in reset (the failure note on the code's reset value), benches/logic_cosim.py was not updated. Its edge-by-edge model still expected 512 for the first cycles, so the bench failed with 4 mismatches at tt while the code read from the kit buffers was the preset of 500 throughout, as intended.

The model now keeps the code register and the output apart, and takes the output as the preset whenever reset, the synchronised reset or enable (as read just before the next edge) turns tracking off. It also steps the register once every 5 edges, as the fast gear now does.
