"""Command line entry."""

import sys

from bleta.cli import main

sys.exit(main())
