# ==============================================================================
#  conftest.py    Shared test set-up
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
