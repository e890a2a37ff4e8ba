import sys

from yarrow_deck.characterise.command import main

sys.exit(main())
