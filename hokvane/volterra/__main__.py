# ------------------------------------------------------------------------------
# __main__.py    command line of the Volterra model
# ------------------------------------------------------------------------------

import sys

from hokvane.volterra.run import main

sys.exit(main())
