import sys

from bortune.cli import main

sys.exit(main())
