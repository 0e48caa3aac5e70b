import sys

from retap.cli import main

sys.exit(main())
