import glob
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

import lna_uwb
from records import SizesError

# Each sizes_NAME.json of the folder goes through the generator's main in this one process, since
# KLayout takes seconds to load the kit's PCells and the cells draw in under one.
for path in sorted(glob.glob(os.path.join(variants, "sizes_*.json"))):
    name = os.path.basename(path)[len("sizes_"):-len(".json")]
    target = os.path.join(out, name)
    try:
        lna_uwb.main(path, target)
        result = "drew"
    except (SizesError, RuntimeError) as error:
        result = f"lna_uwb.py: {error}"
    written = "wrote" if os.path.exists(target) else "nothing"
    print(f"{name}\t{written}\t{result}")
