# ----------------------------------------------------------------------------
# antenna_fake_deck.py    Stand-in for the kit's deck in the antenna tests
# ----------------------------------------------------------------------------
import os
import shutil
import sys

# the report named in ANTENNA_REPORT goes where the kit's deck writes its own
options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
source = os.environ["ANTENNA_REPORT"]
if source:
    name = f"{os.path.splitext(os.path.basename(options['path']))[0]}_{options['topcell']}_antenna.lyrdb"
    shutil.copy(source, os.path.join(options["run_dir"], name))
sys.exit(int(os.environ["ANTENNA_EXIT"]))
