"""Shell scripts that stand in for a tool in a test, on a path of their own."""

import stat
from pathlib import Path


def install(folder, scripts):
    """Each script made executable under folder/tools, whose path is returned for the front of PATH."""
    tools = Path(folder) / "tools"
    tools.mkdir()
    for name, text in scripts.items():
        fake = tools / name
        fake.write_text(text)
        fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    return tools
