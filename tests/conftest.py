"""Test set-up"""

import pathlib
import sys

# the test helpers beside the tests
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

# put the checkout on the path so that plain pytest finds the tvfc package
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
