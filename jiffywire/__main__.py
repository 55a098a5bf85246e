from jiffywire.cli import main

raise SystemExit(main())
