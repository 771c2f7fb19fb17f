import os, subprocess, pathlib
d = pathlib.Path(os.environ["SIGNOFF_DIR"])
print(open(os.environ["SIGNOFF_HEADER"]).read())
print(open(os.environ["SIGNOFF_NETLIST"]).read()[:2000])
for k,v in sorted(os.environ.items()):
    if k.startswith("SIGNOFF"): print(k, v)
print("x = 1")
