# Layout builds racing in the kit's PCell loader

In the CI of 22 December the pump configuration's layout fault failed to build: `make layout` stopped at `build/layout/pfd.gds` with exit code 1, so sign-off counted no catch. The same fault built and was caught when run alone.

The kit's PCell library preprocesses each device module into the temp folder under a fixed name (`pnpMPA_code_pre.py` and so on), loads it and removes it. The two faults of the pump configuration are built at the same time in two copies of the project, one drawing the PFD and one the error amplifier, so both scripts loaded the library at once and one removed a file the other was about to read. Six pairs of `pfd.py` and `cp_amp.py` started together reproduced it here: four of the twelve scripts stopped with `FileNotFoundError` in the loader.

## Fix

`layout/kit.py` points Python's temp folder at a folder of its own for each script before it loads the library, and removes that folder when the script ends. Six pairs started together then all built, and the PFD and amplifier GDS were equal in geometry to those built before the change (KLayout's layout comparison).
