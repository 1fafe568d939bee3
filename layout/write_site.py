import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from template import RuleError, Rules  # noqa: E402


def site_lef(rules):
    return "\n".join([
        "# Written by layout/write_site.py from rules/idle_spacer_rules.toml.",
        "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
        "SITE ids_hv", "  CLASS CORE ;", "  SYMMETRY Y ;",
        f"  SIZE {rules['template.site_width']:g} BY {rules['template.height']:g} ;",
        "END ids_hv", "", "END LIBRARY", ""])


if __name__ == "__main__":
    try:
        text = site_lef(Rules())
    except RuleError as error:
        sys.exit(f"write_site: {error}")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[1]).write_text(text)
