import sys

from trim.cli import main

sys.exit(main())
