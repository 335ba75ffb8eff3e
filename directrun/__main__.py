from directrun.cli import main

raise SystemExit(main())
