"""Design tables of gaincell6."""

import sys

from .report import main

if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        sys.exit(f"python -m wangaincell.design: {error}")
