import sys

from snarl.liberty.characterise import main

sys.exit(main())
