from .model import REFERENCE_KEYWORDS, TABLE_KEYWORDS

HEADER_KEYWORDS = ("IBIS Ver", "Comment Char", "File Name", "File Rev", "Date", "Source",
                   "Notes", "Disclaimer", "Copyright")
COMPONENT_KEYWORDS = ("Manufacturer", "Package", "Pin")
RANGE_KEYWORDS = ("Temperature Range", "Voltage Range")
WAVEFORM_KEYWORDS = ("Rising Waveform", "Falling Waveform")
MODEL_KEYWORDS = (*RANGE_KEYWORDS, *REFERENCE_KEYWORDS, *TABLE_KEYWORDS, "Ramp", *WAVEFORM_KEYWORDS,
                  "Model Spec")
MODELED_KEYWORDS = (*HEADER_KEYWORDS, "Component", *COMPONENT_KEYWORDS, "Model Selector", "Model",
                    *MODEL_KEYWORDS, "End")

PACKAGE_NAMES = ("R_pkg", "L_pkg", "C_pkg")
COMMENT_CHAR = "|_char"


def keyword_key(name):
    """IBIS keywords ignore case and treat underscores as spaces."""
    return " ".join(name.replace("_", " ").split()).lower()


KEYWORD_BY_KEY = {keyword_key(name): name for name in MODELED_KEYWORDS}
