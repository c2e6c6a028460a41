import sys

from .benches import main

sys.exit(main())
