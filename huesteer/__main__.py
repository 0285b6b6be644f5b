import sys

from huesteer.cli import main

sys.exit(main())
