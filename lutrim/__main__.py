from lutrim.cli import main

raise SystemExit(main())
