# Layouts built at the same time

The sign-off's fault check builds each planted fault in a copy of the project, and the faults that patch a drawn block run `make layout` at the same time. In the first run with every block drawn, two of those builds stopped in the kit's PCell library while layout/common.py imported it:

    FileNotFoundError: [Errno 2] No such file or directory: '/tmp/via_stack_code_pre.py'

The library preprocesses each PCell module into the temporary folder under the module's own name, imports it and removes the file. Two builds that start together write and remove the same files, so one removes what the other is about to import. The faults bias_resistor_half_length and pushpull_ratio_below_one then failed in their build, which the sign-off counts as a fault not caught (`signoff run signoff/paurex.toml` on commit e97cb9a).

Fix: layout/common.py points Python's temporary folder at a folder of its own while it imports the library and removes that folder afterwards. Six builds of layout/bias.py started at once all wrote their GDS.
