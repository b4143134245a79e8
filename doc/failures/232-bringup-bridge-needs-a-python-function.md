# Bring-up bench handed a ctypes function to cocotb's bridge

The first bring-up run stopped in every case at the call into the C library: cocotb's `bridge` names its thread after the function's `__qualname__`, which a ctypes function pointer does not have. Because a case that stops before its first check left no record, the bench printed one case and one failure, from the warm start that found no stored calibration.

Each C call is now wrapped in a plain Python function before it goes to `bridge`. Every case also writes a record when it begins, so a case that stops early counts as a failure ("case ran to its end") even when it made no check.
