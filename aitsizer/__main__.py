"""Entry point"""

import sys

from aitsizer.cli import main

sys.exit(main())
