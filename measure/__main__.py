"""Command-line entry"""

from measure.cli import main

raise SystemExit(main())
