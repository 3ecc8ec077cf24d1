use super::helper::{self, Named as Other};
use crate::b::{
    deep::{inner::Value, *},
    grouped,
};

// crate::b::commented::Thing is only named in a comment
/* nor is crate::b::commented::Other /* in a nested */ block comment */
const TEXT: &str = "crate::b::in_string::Thing";
const RAW: &str = r#"crate::b::raw::Thing "quoted""#;

mod child;

pub fn run(value: Value) -> f64 {
    let _ = (Other, TEXT, RAW, grouped::NAME);
    crate::b::expression::value() + self::child::twice(1.0) + helper::one() + value.0
}

fn quote<'a>(text: &'a str) -> bool {
    text.contains('"') && crate::b::after_quote::f()
}

#[cfg(test)]
mod tests {
    use crate::b::test_only::Thing;
}

pub const TABLE: &str = include_str!("../../data/table.txt");
