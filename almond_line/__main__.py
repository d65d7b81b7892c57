# Entry point for python3 -m almond_line

import sys

from almond_line.post import main

sys.exit(main())
