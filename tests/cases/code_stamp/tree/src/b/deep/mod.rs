pub mod extra;
pub mod inner;
