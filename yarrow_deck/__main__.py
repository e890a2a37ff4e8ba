from yarrow_deck.cli import main

raise SystemExit(main())
