# Figures of the MDAC testbenches, run by signoff after each deck

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from jinsettle import post  # noqa: E402

sys.exit(post.main())
