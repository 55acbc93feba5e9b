import sys

from crumbcap.cli import main

sys.exit(main())
