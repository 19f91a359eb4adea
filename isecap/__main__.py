import sys

from isecap.cli import main

sys.exit(main())
