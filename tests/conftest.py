"""Shared set-up of the measurement tests."""

import os
import sys

# Put the bench measurements on the import path
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
