# Two layout builds at once

In the clean-clone CI run at commit c75a0ec the planted Miller fault did not build: signoff builds the two layout faults side by side, and `layout/int1.py` failed in the kit's PCell library with `FileNotFoundError: /tmp/via_stack_code_pre.py`. The library preprocesses its via-stack module into a file of fixed name in the temporary folder and removes it afterwards, so one build removed the other's file. The run at 34cf2b5 had built both by luck of timing.

`make layout` now runs the layout script with TMPDIR set to a folder of its own. Two `make layout` in different checkouts at once both went through; the whole `.ci/run` was not repeated on this change.
