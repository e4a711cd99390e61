# ==============================================================================
#  datasheet.py    Command line of the datasheet generator
# ==============================================================================

import sys

from .views.datasheet import main

if __name__ == "__main__":
    sys.exit(main())
