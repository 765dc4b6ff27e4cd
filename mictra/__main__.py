import sys

from mictra.cli import main

sys.exit(main())
